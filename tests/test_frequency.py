# ------------------------------------------------------------------------------
# test_frequency.py    Tests of the frequency model's equations
# ------------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wigtone import frequency  # noqa: E402


class Describing(unittest.TestCase):

    def test_constant_returns_itself(self):
        self.assertAlmostEqual(frequency.describing([2e-12] * len(frequency.ANGLES)), 2e-12, delta=1e-18)

    def test_odd_part_cancels_and_even_part_counts_a_quarter(self):
        angles = frequency.ANGLES
        values = 1.0 + 0.3 * numpy.cos(angles) + 0.4 * numpy.cos(angles) ** 2
        self.assertAlmostEqual(frequency.describing(values), 1.1, delta=2e-3)

    def test_missing_point_fails(self):
        with self.assertRaises(ValueError):
            frequency.describing([1.0, 2.0])
        with self.assertRaises(ValueError):
            frequency.describing([numpy.nan] * len(frequency.ANGLES))


class Harmonics(unittest.TestCase):

    def test_known_series(self):
        phases = frequency.PHASES
        current = 1e-3 + 2e-3 * numpy.cos(phases) - 0.5e-3 * numpy.cos(3 * phases + 0.3)
        parts = frequency.harmonics(current)
        self.assertAlmostEqual(parts[1], 2e-3, delta=1e-9)
        self.assertAlmostEqual(parts[3], 0.5e-3, delta=1e-9)
        self.assertAlmostEqual(parts[5], 0.0, delta=1e-9)

    def test_short_period_fails(self):
        with self.assertRaises(ValueError):
            frequency.harmonics(numpy.ones(8))


class Shift(unittest.TestCase):

    def test_third_harmonic(self):
        # n/(n^2 - 1) = 3/8 for n = 3, with I3 = I1 / 2 and Q = 5
        self.assertAlmostEqual(frequency.groszkowski({1: 2.0, 3: 1.0}, 5.0), -(3 / 8) * 0.25 / 50, places=12)

    def test_shift_is_downward_and_falls_with_q(self):
        low = frequency.groszkowski({1: 1.0, 3: 0.4, 5: 0.2}, 5.0)
        high = frequency.groszkowski({1: 1.0, 3: 0.4, 5: 0.2}, 10.0)
        self.assertLess(low, high)
        self.assertLess(high, 0)
        self.assertAlmostEqual(low / high, 4.0, places=9)

    def test_no_fundamental_fails(self):
        with self.assertRaises(ValueError):
            frequency.groszkowski({1: 0.0, 3: 1.0}, 8.0)


class Resonance(unittest.TestCase):

    def test_planned_tank(self):
        self.assertAlmostEqual(frequency.resonance(2.0e-9, 4.25e-12) / 2.4413e9, 1.0, delta=1e-3)

    def test_crossing_either_direction(self):
        x = [0.4, 0.5, 0.6, 0.7]
        self.assertAlmostEqual(frequency.crossing(x, [0.1, 0.3, 0.5, 0.7], 0.4), 0.55, places=9)
        self.assertAlmostEqual(frequency.crossing(x, [0.7, 0.5, 0.3, 0.1], 0.4), 0.55, places=9)

    def test_crossing_off_grid_fails(self):
        with self.assertRaises(ValueError):
            frequency.crossing([0.4, 0.5], [0.1, 0.2], 0.9)


class Operating(unittest.TestCase):

    def test_amplitude_from_ideal_pulses(self):
        # A tail current switched fully from one side to the other is a square
        # wave of +/- I in Id1 - Id2, whose fundamental is 4 I / pi, so the
        # amplitude is 2 I R / pi.
        phases = frequency.PHASES
        tail = 2e-3
        states = {}
        for vg in frequency.VG_GRID:
            for level in frequency.TAIL_GRID:
                side = numpy.where(numpy.cos(phases) < 0, tail, 0.0) * (vg / 0.6)
                other = numpy.roll(side, 8)
                states[vg, level] = {"id1": side, "id2": other, "hold": numpy.full(16, tail - 2e-3 * level / 0.3)}
        vg, level, parts, current = frequency.operating_point(states, 300.0)
        expected = 2 * (vg / 0.6) * tail * 300 / numpy.pi
        self.assertAlmostEqual(expected, frequency.AMPLITUDE, delta=0.02)
        self.assertAlmostEqual(level, 0.3, delta=1e-6)


if __name__ == "__main__":
    unittest.main()
