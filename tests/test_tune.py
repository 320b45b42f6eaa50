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


class Environment(unittest.TestCase):

    def test_missing_corner_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.Corner({"SIGNOFF_DIR": "/tmp"})


if __name__ == "__main__":
    unittest.main()
