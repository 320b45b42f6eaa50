# ------------------------------------------------------------------------------
# test_loop.py    Tests of the balance-point search of the amplitude loop
# ------------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wigtone import loop, waveform  # noqa: E402


def plant(balance_vg, transconductance=30e-6, gain=3.0, saturation=3.3e-6, threshold=None):
    """Held current and amplitude of a loop whose balance lies at balance_vg."""
    calls = []

    def measure(vg, attempt):
        calls.append(vg)
        if threshold is not None and vg < threshold:
            return saturation, {"amplitude": 0.0}
        current = saturation * numpy.tanh(-transconductance * (vg - balance_vg) / saturation)
        amplitude = 0.5 + gain * (vg - balance_vg)
        return float(current), {"amplitude": amplitude, "lo_mv": 1e3 * 1.08 * amplitude}

    return measure, calls


class Balance(unittest.TestCase):

    def test_linear_plant_found(self):
        measure, calls = plant(0.6131)
        vg, figures, trials = loop.balance(measure, 0.61)
        self.assertAlmostEqual(vg, 0.6131, delta=0.1e-3)
        self.assertAlmostEqual(figures["amplitude"], 0.5, delta=0.5e-3)
        self.assertAlmostEqual(figures["lo_mv"], 540, delta=0.6)
        self.assertLessEqual(len(calls), 4)

    def test_found_from_either_side(self):
        for start in (0.55, 0.70):
            measure, _ = plant(0.62)
            vg, _, _ = loop.balance(measure, start)
            self.assertAlmostEqual(vg, 0.62, delta=0.2e-3)

    def test_steep_and_shallow_plants_alike(self):
        for transconductance in (5e-6, 60e-6):
            measure, _ = plant(0.50, transconductance)
            self.assertAlmostEqual(loop.balance(measure, 0.53)[0], 0.50, delta=0.2e-3)

    def test_noisy_current_found(self):
        clean, calls = plant(0.6169)
        scatter = [8e-9, -8e-9, 6e-9, -5e-9, 7e-9, -7e-9]

        def measure(vg, attempt):
            current, figures = clean(vg, attempt)
            return current + scatter[attempt], figures

        vg, _, _ = loop.balance(measure, 0.6155)
        self.assertAlmostEqual(vg, 0.6169, delta=0.6e-3)

    def test_quiet_tank_moves_vg_up(self):
        measure, calls = plant(0.66, threshold=0.60)
        vg, _, _ = loop.balance(measure, 0.57)
        self.assertGreater(calls[1], calls[0])
        self.assertAlmostEqual(vg, 0.66, delta=0.2e-3)

    def test_reversed_sign_fails(self):
        def measure(vg, attempt):
            return 30e-6 * (vg - 0.6), {"amplitude": 0.5}
        with self.assertRaises(waveform.MeasureError):
            loop.balance(measure, 0.58)

    def test_current_that_ignores_vg_fails(self):
        with self.assertRaises(waveform.MeasureError):
            loop.balance(lambda vg, attempt: (1e-7, {"amplitude": 0.5}), 0.6)

    def test_no_convergence_in_the_tries_fails(self):
        measure, _ = plant(0.9, 30e-6)
        with self.assertRaises(waveform.MeasureError):
            loop.balance(measure, 0.3, tries=3)


class Settled(unittest.TestCase):

    def windows(self, final, start, tau, width=50e-9, begin=150e-9):
        """Means over three adjacent windows of final + (start - final) exp(-t / tau)."""
        means = []
        for index in range(3):
            low = begin + index * width
            high = low + width
            integral = final * width - (start - final) * tau * (numpy.exp(-high / tau) - numpy.exp(-low / tau))
            means.append(integral / width)
        return means

    def test_exponential_extrapolated(self):
        for final in (80e-9, -80e-9):
            self.assertAlmostEqual(loop.settled(*self.windows(final, -900e-9, 90e-9)), final, delta=0.5e-9)

    def test_rising_and_falling_alike(self):
        self.assertAlmostEqual(loop.settled(*self.windows(20e-9, 1000e-9, 120e-9)), 20e-9, delta=0.5e-9)
        self.assertAlmostEqual(loop.settled(*self.windows(20e-9, -1000e-9, 120e-9)), 20e-9, delta=0.5e-9)

    def test_noisy_settled_current_averaged(self):
        self.assertAlmostEqual(loop.settled(139.6e-9, 152.4e-9, 146.1e-9), 149.25e-9, delta=1e-12)
        self.assertAlmostEqual(loop.settled(-9.5e-9, -9.6e-9, -17.1e-9), -13.35e-9, delta=1e-12)

    def test_growing_current_fails(self):
        with self.assertRaises(waveform.MeasureError):
            loop.settled(10e-9, 40e-9, 100e-9)

    def test_far_current_steers_either_sign(self):
        self.assertEqual(loop.settled(396.4e-9, 432.3e-9, 465.8e-9), 465.8e-9)
        self.assertEqual(loop.settled(-396.4e-9, -432.3e-9, -465.8e-9), -465.8e-9)

    def test_ringing_current_fails(self):
        with self.assertRaises(waveform.MeasureError):
            loop.settled(10e-9, 60e-9, 30e-9)


class Guess(unittest.TestCase):

    def test_guess_follows_the_supply(self):
        self.assertAlmostEqual(loop.guess(1.20), 0.6155)
        self.assertAlmostEqual(loop.guess(1.14), (0.729 + 0.6155) / 2)
        self.assertGreater(loop.guess(1.08), loop.guess(1.32))

    def test_hold_lines_release_at_the_given_time(self):
        lines = loop.held(0.6123, 120e-9)
        self.assertIn("vhold vgh  0 0.612300", lines)
        self.assertIn("1.2000e-07 1 1.2100e-07 0", lines)
        self.assertIn("vhctl hctl 0 dc 1", loop.held(0.6))


if __name__ == "__main__":
    unittest.main()
