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


class Harness(unittest.TestCase):

    corner = type("Corner", (), {"header": Path("header.spice"), "netlist": Path("cells.spice")})()

    def test_defaults_and_own_values(self):
        deck = spice.whole_circuit(self.corner, {"vreference": 0.25, "step_at": "1.2e-06"}, environment={})
        self.assertIn(".param vref_ohms=50", deck)
        self.assertIn(".param step_at=1.2e-06", deck)
        self.assertNotIn(".param step_at=1\n", deck)

    def test_run_parameter_overrides(self):
        deck = spice.whole_circuit(self.corner, {"seed_level": "10n"},
                                   environment={"SIGNOFF_VREF_OHMS": "1m", "SIGNOFF_SEED_LEVEL": "100n"})
        self.assertIn(".param vref_ohms=1m", deck)
        self.assertIn(".param seed_level=100n", deck)
        self.assertNotIn(".param seed_level=10n", deck)
