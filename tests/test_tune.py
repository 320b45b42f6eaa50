# ------------------------------------------------------------------------------
# test_tune.py    Tests of the band margin and code choice
# ------------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wigtone import spice, tune  # noqa: E402

MHZ = 1e6


class Margins(unittest.TestCase):

    def test_margin_of_covering_code(self):
        found = tune.margins({3: (2390 * MHZ, 2500 * MHZ)})
        self.assertAlmostEqual(found[3] / MHZ, 10.0, places=6)

    def test_margin_takes_the_nearer_edge(self):
        self.assertAlmostEqual(tune.margins({0: (2380 * MHZ, 2490 * MHZ)})[0] / MHZ, 6.5, places=6)
        self.assertAlmostEqual(tune.margins({0: (2395 * MHZ, 2560 * MHZ)})[0] / MHZ, 5.0, places=6)

    def test_code_short_of_the_band_is_negative(self):
        self.assertLess(tune.margins({5: (2410 * MHZ, 2520 * MHZ)})[5], 0)

    def test_best_in_either_order(self):
        low_first = {1: (2395 * MHZ, 2490 * MHZ), 2: (2380 * MHZ, 2510 * MHZ)}
        high_first = {2: (2380 * MHZ, 2510 * MHZ), 1: (2395 * MHZ, 2490 * MHZ)}
        self.assertEqual(tune.best(tune.margins(low_first)), 2)
        self.assertEqual(tune.best(tune.margins(high_first)), 2)


class Regulation(unittest.TestCase):

    def setUp(self):
        self.kicked = tune.kicked_frequency
        self.calls = []

    def tearDown(self):
        tune.kicked_frequency = self.kicked

    def fake(self, gain, threshold):
        def kicked(corner, code, vtune, vg, attempt=0):
            self.calls.append(vg)
            return 2.44e9, max(gain * (vg - threshold), 0.0)
        tune.kicked_frequency = kicked

    def test_first_run_near_target_is_kept(self):
        self.fake(2.3, 0.6 - 0.5 / 2.3)
        self.assertAlmostEqual(tune.near_regulation(None, 4, 0.6, 0.6)[1], 0.5, places=9)
        self.assertEqual(len(self.calls), 1)

    def test_miss_moves_vg_the_right_way(self):
        self.fake(2.0, 0.45)
        _, peak = tune.near_regulation(None, 0, 1.1, 0.8)
        self.assertLess(self.calls[1], self.calls[0])
        self.assertLessEqual(abs(peak - 0.5), 0.05)

    def test_low_amplitude_raises_vg(self):
        self.fake(2.0, 0.45)
        tune.near_regulation(None, 7, 0.1, 0.6)
        self.assertGreater(self.calls[1], self.calls[0])

    def test_steep_plant_is_found_by_its_slope(self):
        self.fake(4.0, 0.40)
        _, peak = tune.near_regulation(None, 0, 1.1, 0.52)
        self.assertLessEqual(abs(peak - 0.5), 0.05)
        self.assertLessEqual(len(self.calls), 3)

    def test_no_convergence_fails(self):
        self.fake(0.0, 0.0)
        with self.assertRaises(tune.waveform.MeasureError):
            tune.near_regulation(None, 7, 0.1, 0.6)
        self.assertEqual(len(self.calls), tune.TRIES)


class Environment(unittest.TestCase):

    def test_missing_corner_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.Corner({"SIGNOFF_DIR": "/tmp"})


if __name__ == "__main__":
    unittest.main()
