# ------------------------------------------------------------------------------
# test_spice.py    Tests of the ngspice runner of the command benches
# ------------------------------------------------------------------------------

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wigtone import spice  # noqa: E402


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
class Runs(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_divider_value_and_waves(self):
        body = "v1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n"
        text, waves = spice.run(self.folder, "divider", "divider", body,
                                "op\nprint v(b)\ntran 1n 10n\nset filetype=binary\nwrite WAVES v(b)")
        self.assertAlmostEqual(spice.measured(text, "v(b)"), 0.25, places=6)
        self.assertAlmostEqual(waves["b"][-1], 0.25, places=6)

    def test_unknown_subcircuit_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.run(self.folder, "broken", "broken", "x1 a 0 nosuchcell\nr1 a 0 1k\n", "op")

    def test_missing_value_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.measured("vout = 1.0\n", "gain")
