# ------------------------------------------------------------------------------
# test_loop.py    Tests of the balance-point search of the amplitude loop
# ------------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wigtone import loop, spice, waveform  # noqa: E402


def plant(balance_vg, slope=0.5, gain=3.0, saturation=50e-3, threshold=None):
    """Balance error and amplitude of a loop whose balance lies at balance_vg."""
    calls = []

    def measure(vg, attempt):
        calls.append(vg)
        if threshold is not None and vg < threshold:
            return -saturation, {"amplitude": 0.0}
        error = saturation * numpy.tanh(slope * (vg - balance_vg) / saturation)
        amplitude = 0.5 + gain * (vg - balance_vg)
        return float(error), {"amplitude": amplitude, "lo_mv": 1e3 * 1.08 * amplitude}

    return measure, calls


class Balance(unittest.TestCase):

    def test_linear_plant_found_in_two_runs(self):
        measure, calls = plant(0.6131)
        vg, figures, trials = loop.balance(measure, 0.6155)
        self.assertAlmostEqual(vg, 0.6131, delta=0.05e-3)
        self.assertAlmostEqual(figures["amplitude"], 0.5, delta=0.2e-3)
        self.assertAlmostEqual(figures["lo_mv"], 540, delta=0.3)
        self.assertEqual(len(calls), 2)

    def test_found_from_either_side(self):
        for start in (0.55, 0.70):
            measure, _ = plant(0.62)
            vg, _, _ = loop.balance(measure, start)
            self.assertAlmostEqual(vg, 0.62, delta=0.2e-3)

    def test_steep_and_shallow_plants_alike(self):
        for slope in (0.1, 1.5):
            measure, _ = plant(0.50, slope)
            self.assertAlmostEqual(loop.balance(measure, 0.53)[0], 0.50, delta=0.2e-3)

    def test_zero_far_from_both_trials_takes_another_run(self):
        # a saturated error steers the second trial short of the balance
        measure, calls = plant(0.70, saturation=15e-3)
        vg, _, _ = loop.balance(measure, 0.60)
        self.assertGreater(len(calls), 2)
        self.assertAlmostEqual(vg, 0.70, delta=0.5e-3)

    def test_figures_interpolated_between_the_two_trials(self):
        def measure(vg, attempt):
            return 0.5 * (vg - 0.61), {"amplitude": 0.5 + 2 * (vg - 0.61), "power_mw": 5 + 10 * (vg - 0.61)}
        vg, figures, _ = loop.balance(measure, 0.612)
        self.assertAlmostEqual(vg, 0.61, delta=1e-9)
        self.assertAlmostEqual(figures["power_mw"], 5.0, delta=1e-9)

    def test_quiet_tank_moves_vg_up(self):
        measure, calls = plant(0.66, threshold=0.60)
        vg, _, _ = loop.balance(measure, 0.57)
        self.assertGreater(calls[1], calls[0])
        self.assertAlmostEqual(vg, 0.66, delta=0.2e-3)

    def test_reversed_sign_fails(self):
        def measure(vg, attempt):
            return -0.5 * (vg - 0.6), {"amplitude": 0.5}
        with self.assertRaises(waveform.MeasureError):
            loop.balance(measure, 0.58)

    def test_error_that_ignores_vg_fails(self):
        calls = []

        def measure(vg, attempt):
            calls.append(vg)
            return 1e-4, {"amplitude": 0.5}

        with self.assertRaises(waveform.MeasureError):
            loop.balance(measure, 0.6)
        self.assertLess(calls[-1], calls[0])

    def test_no_convergence_in_the_tries_fails(self):
        measure, _ = plant(0.9, saturation=1e-3)
        with self.assertRaises(waveform.MeasureError):
            loop.balance(measure, 0.3, tries=3)

    def test_reversed_sign_across_a_bracket_fails(self):
        def measure(vg, attempt):
            return (1e-3 if vg < 0.6 else -1e-3), {"amplitude": 0.5}
        with self.assertRaises(waveform.MeasureError):
            loop.balance(measure, 0.58)


class Settled(unittest.TestCase):

    def run_of(self, difference, stop=100e-9, period=1 / 2.44e9, points=14):
        time = numpy.arange(0, stop, period / points)
        tank = numpy.sin(2 * numpy.pi * time / period)
        edges = waveform.rising_crossings(time, tank)
        return time, difference(time) + 3.5e-3 * numpy.sin(2 * numpy.pi * time / period + 0.4), edges

    def test_settled_mean_without_the_carrier(self):
        for level in (0.7e-3, -0.4e-3):
            time, difference, edges = self.run_of(lambda t: numpy.full_like(t, level))
            self.assertAlmostEqual(loop.settled_difference(time, difference, edges), level, delta=5e-6)

    def test_slow_decay_within_tolerance_is_settled(self):
        time, difference, edges = self.run_of(lambda t: 0.5e-3 + 40e-6 * numpy.exp(-t / 30e-9))
        self.assertAlmostEqual(loop.settled_difference(time, difference, edges), 0.5e-3, delta=20e-6)

    def test_moving_difference_fails_either_way(self):
        for sign in (1, -1):
            time, difference, edges = self.run_of(lambda t: sign * 2e-3 * t / 100e-9)
            with self.assertRaises(waveform.MeasureError):
                loop.settled_difference(time, difference, edges)

    def test_short_run_fails(self):
        time, difference, edges = self.run_of(lambda t: numpy.zeros_like(t), stop=10e-9)
        with self.assertRaises(waveform.MeasureError):
            loop.settled_difference(time, difference, edges)


class Decks(unittest.TestCase):

    def test_guess_follows_supply_and_reference(self):
        self.assertAlmostEqual(loop.guess(1.20), loop.GUESS[0.25][1][1])
        self.assertAlmostEqual(loop.guess(1.14), (loop.GUESS[0.25][0][1] + loop.GUESS[0.25][1][1]) / 2)
        self.assertGreater(loop.guess(1.08), loop.guess(1.32))
        self.assertAlmostEqual(loop.guess(1.20, 0.275), loop.GUESS[0.275][1][1])
        self.assertGreater(loop.guess(1.20, 0.275), loop.guess(1.20))

    def test_guess_follows_the_devices_where_known(self):
        self.assertAlmostEqual(loop.guess(1.32, devices="ss"), loop.GUESS[0.25][0][1])
        self.assertAlmostEqual(loop.guess(1.08, devices="ff"), loop.GUESS[0.25][2][1])
        self.assertAlmostEqual(loop.guess(1.32, devices=None), loop.GUESS[0.25][2][1])

    def test_devices_are_read_from_the_header(self):
        lv = ".lib /kit/models/cornerMOSlv.lib mos_{}\n.lib /kit/models/cornerMOShv.lib mos_{}\n"
        self.assertEqual(spice.devices_of(lv.format("ss", "ff")), "ss")
        self.assertEqual(spice.devices_of(lv.format("ff", "ss")), "ff")
        self.assertIsNone(spice.devices_of(".lib /kit/models/cornerRES.lib res_typ\n"))

    def test_hold_lines_release_at_the_given_time(self):
        lines = loop.held(0.6123, 120e-9)
        self.assertIn("vhold vgh  0 0.612300", lines)
        self.assertIn("1.2000e-07 1 1.2100e-07 0", lines)
        self.assertIn("vhctl hctl 0 dc 1", loop.held(0.6))

    def test_stop_rule_lines(self):
        lines = loop.until_settled(60e-9, 20e-9, 12, "  let done = 1")
        self.assertIn("let now = 6.000000e-08", lines)
        self.assertIn("while count < 12", lines)
        self.assertIn("let now = now + 2.000000e-08", lines)
        self.assertEqual(lines.count("TRAN"), 1)


if __name__ == "__main__":
    unittest.main()
