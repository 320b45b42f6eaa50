# ------------------------------------------------------------------------------
# test_power.py    Tests of the power-by-block deck and measure
# ------------------------------------------------------------------------------

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wigtone import bench, spice, waveform  # noqa: E402

TOP = """* two blocks and a wire load
.subckt top a b vdd vss
xone a   mid vdd vss one
xtwo mid b   vdd two
cw   mid vss 10f
.ends top
"""

DECK = """toy
vsup  vdd 0 1.2
xdut  n1 n2 vdd 0 top
xcoil n1 n2 vdd coil
"""

CELLS = """.subckt one a b vdd vss
r1 vdd vss 1k
r2 a b 1
.ends one
.subckt two a b vdd
r1 vdd 0 2k
r2 a b 1
.ends two
.subckt coil a b ct
r1 ct a 600
r2 ct b 600
.ends coil
r9 n2 0 1meg
"""


class Metered(unittest.TestCase):

    def test_blocks_flat_with_an_ammeter_each(self):
        deck, meters = spice.metered(DECK, TOP)
        self.assertEqual(meters, {"one": "vm_one", "two": "vm_two", "coil": "vm_coil"})
        lines = deck.splitlines()
        self.assertIn("vm_one vdd xdut.vdd_one 0", lines)
        self.assertIn("xdut.xone n1 xdut.mid xdut.vdd_one 0 one", lines)
        self.assertIn("xdut.xtwo xdut.mid n2 xdut.vdd_two two", lines)
        self.assertIn("cw_xdut xdut.mid 0 10f", lines)
        self.assertIn("vm_coil vdd ct_coil 0", lines)
        self.assertFalse(any(line.startswith("xdut ") for line in lines))

    def test_missing_instance_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.metered(DECK.replace("xdut ", "xother "), TOP)

    def test_node_count_against_pins_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.metered(DECK.replace("vdd 0 top", "vdd top"), TOP)

    def test_unknown_line_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.metered(DECK, TOP.replace("cw   mid vss 10f", "lw   mid vss 1n"))

    def test_missing_coil_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.metered(DECK.replace("xcoil n1 n2 vdd coil\n", ""), TOP)


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
class MeteredRun(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_ammeter_currents_of_known_loads(self):
        deck, meters = spice.metered(DECK, TOP)
        body = CELLS + TOP + "\n".join(deck.splitlines()[1:]) + "\n"
        control = "op\n" + "".join(f"let {block}_a = i({meter})\nprint {block}_a\n" for block, meter in meters.items())
        text, _ = spice.run(self.folder, "meters", "meters", body, control)
        self.assertAlmostEqual(spice.measured(text, "one_a"), 1.2e-3, delta=1e-7)
        self.assertAlmostEqual(spice.measured(text, "two_a"), 0.6e-3, delta=1e-7)
        self.assertAlmostEqual(spice.measured(text, "coil_a"), 1.2 / 1e6, delta=1e-8)


class BlockPower(unittest.TestCase):

    def vectors(self, first=1e-3, total=3.5e-3):
        time = numpy.linspace(0, 100e-9, 10001)
        return {"time": time, "tank": 0.5 * numpy.sin(2 * numpy.pi * 2.4e9 * time + 0.3),
                "vdd": numpy.full_like(time, 1.2), "psup": numpy.full_like(time, 1.2 * total),
                "ia": numpy.full_like(time, first),
                "ib": 2e-3 + 0.5e-3 * numpy.sin(4 * numpy.pi * 2.4e9 * time)}

    def test_known_powers_and_rest(self):
        found = bench.block_power(self.vectors(), {"a": "ia", "b": "ib"}, 20e-9)
        self.assertAlmostEqual(found["a"], 1.2e-3, delta=1e-9)
        self.assertAlmostEqual(found["b"], 2.4e-3, delta=1e-8)
        self.assertAlmostEqual(found["rest"], 0.6e-3, delta=1e-8)
        self.assertAlmostEqual(found["total"], 4.2e-3, delta=1e-9)

    def test_displacement_current_averages_out(self):
        vectors = self.vectors()
        vectors["ia"] = 1e-3 + 200e-6 * numpy.cos(2 * numpy.pi * 2.4e9 * vectors["time"] + 0.3)
        found = bench.block_power(vectors, {"a": "ia", "b": "ib"}, 20e-9)
        self.assertAlmostEqual(found["a"], 1.2e-3, delta=2e-9)

    def test_missing_tank_fails(self):
        vectors = self.vectors()
        del vectors["tank"]
        with self.assertRaises(waveform.MeasureError):
            bench.block_power(vectors, {"a": "ia", "b": "ib"}, 20e-9)

    def test_reversed_ammeter_fails(self):
        with self.assertRaises(waveform.MeasureError):
            bench.block_power(self.vectors(first=-1e-3), {"a": "ia", "b": "ib"}, 20e-9)

    def test_blocks_above_the_supply_fail(self):
        with self.assertRaises(waveform.MeasureError):
            bench.block_power(self.vectors(total=2e-3), {"a": "ia", "b": "ib"}, 20e-9)

    def test_missing_vector_fails(self):
        vectors = self.vectors()
        del vectors["ib"]
        with self.assertRaises(waveform.MeasureError):
            bench.block_power(vectors, {"a": "ia", "b": "ib"}, 20e-9)

    def test_value_that_is_not_finite_fails(self):
        vectors = self.vectors()
        vectors["ia"][-5] = numpy.nan
        with self.assertRaises(waveform.MeasureError):
            bench.block_power(vectors, {"a": "ia", "b": "ib"}, 20e-9)


if __name__ == "__main__":
    unittest.main()
