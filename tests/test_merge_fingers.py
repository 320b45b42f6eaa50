# ------------------------------------------------------------------------------
# test_merge_fingers.py    Tests of the extracted-finger folding
# ------------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"
CASE = (CASES / "fingers.spice").read_text()


def devices(text):
    return {line.split()[0]: merge_fingers.parse(line) for line in text.split("\n")
            if line[:1] in "xX" and "sg13" in line}


class Folding(unittest.TestCase):

    def setUp(self):
        self.merged = devices(merge_fingers.merge(CASE))

    def test_parallel_fingers_become_one_device(self):
        names = sorted(self.merged)
        self.assertEqual(names, ["X0", "X3", "X4", "X5"])
        _, nets, _, values = self.merged["X0"]
        self.assertEqual(nets, ("tail", "nref", "vss", "vss"))
        self.assertAlmostEqual(merge_fingers.number(values["w"]), 15e-6, delta=1e-12)
        self.assertEqual(values["ng"], "3")

    def test_reversed_finger_swaps_its_junctions(self):
        _, _, _, values = self.merged["X0"]
        # X0 and X1 have ad = 1.7p, as = 0.95p; X2 is drawn the other way round
        # with ad = 0.95p, as = 1.7p, so the fold gives 5.1p of drain
        self.assertAlmostEqual(merge_fingers.number(values["ad"]), 5.1e-12, delta=1e-18)
        self.assertAlmostEqual(merge_fingers.number(values["as"]), 2.85e-12, delta=1e-18)
        self.assertAlmostEqual(merge_fingers.number(values["pd"]), 32.04e-6, delta=1e-12)

    def test_other_length_and_other_gate_stay_apart(self):
        self.assertEqual(self.merged["X3"][3]["l"], "1u")
        self.assertEqual(self.merged["X4"][1][1], "gp")

    def test_other_lines_are_kept(self):
        text = merge_fingers.merge(CASE)
        self.assertIn("C0 tail vss 12.5f", text)
        self.assertIn("X9 gp vg vss rppd l=15u w=0.5u b=0", text)

    def test_transistor_without_width_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(".subckt a d g s\nX1 d g s s sg13_lv_nmos l=0.13u\n.ends\n")

    def test_equal_fingers_of_two_subcircuits_stay_apart(self):
        text = merge_fingers.merge((CASES / "fingers_two_cells.spice").read_text())
        widths = [merge_fingers.parse(line)[3]["w"] for line in text.split("\n") if "sg13" in line]
        self.assertEqual(widths, ["10u", "5u"])


class Strict(unittest.TestCase):

    def refused(self, case, words):
        with self.assertRaises(merge_fingers.NetlistError) as caught:
            merge_fingers.merge((CASES / case).read_text())
        for word in words:
            self.assertIn(word, str(caught.exception))

    def test_other_parameter_fails(self):
        self.refused("fingers_other_parameter.spice", ["X0", "X1", "pre_layout=0 against 1"])

    def test_partial_geometry_fails(self):
        self.refused("fingers_partial_geometry.spice", ["X1", "without ps"])

    def test_geometry_on_one_finger_only_fails(self):
        self.refused("fingers_mixed_geometry.spice", ["X0", "X1", "junction geometry"])

    def test_transistor_without_bulk_fails(self):
        self.refused("fingers_three_nets.spice", ["not recognised", "X1"])

    def test_unknown_transistor_model_fails(self):
        self.refused("fingers_other_model.spice", ["not recognised", "sg13_lv_nmos_rf"])

    def test_command_refuses_a_file_without_subcircuit(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty.spice"
            empty.write_text("* nothing\n")
            done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(empty),
                                   str(Path(folder) / "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse((Path(folder) / "out.spice").exists())

    def test_command_fails_and_drops_an_old_fold(self):
        with tempfile.TemporaryDirectory() as folder:
            old = Path(folder) / "out.spice"
            old.write_text("* folded from an earlier layout\n")
            done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                                   str(CASES / "fingers_partial_geometry.spice"), str(old)],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 1)
            self.assertIn("partial junction geometry", done.stderr)
            self.assertFalse(old.exists())


if __name__ == "__main__":
    unittest.main()
