# ------------------------------------------------------------------------------
# test_results.py    Tests of the README tables from a sign-off run
# ------------------------------------------------------------------------------

import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import results  # noqa: E402


def touch(path, moment):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (moment, moment))


class Times(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_cpu_and_wall_of_known_runs(self):
        touch(self.folder / "amp" / "tt" / "run.sp", 1000)
        touch(self.folder / "amp" / "tt" / "run.log", 1300)
        touch(self.folder / "amp" / "ss_cold" / "run.sp", 1100)
        touch(self.folder / "amp" / "ss_cold" / "run.log", 1200)
        cpu, wall, runs = results.bench_times(self.folder)["amp"]
        self.assertEqual((cpu, wall, runs), (400, 300, 2))

    def test_side_by_side_parts_count_apart(self):
        touch(self.folder / "step" / "tt" / "up" / "a", 0)
        touch(self.folder / "step" / "tt" / "up" / "b", 600)
        touch(self.folder / "step" / "tt" / "down" / "a", 0)
        touch(self.folder / "step" / "tt" / "down" / "b", 500)
        cpu, wall, runs = results.bench_times(self.folder)["step"]
        self.assertEqual((cpu, wall, runs), (1100, 600, 2))

    def test_empty_run_fails(self):
        (self.folder / "amp" / "tt").mkdir(parents=True)
        with self.assertRaises(results.ResultsError):
            results.bench_times(self.folder)


class Corners(unittest.TestCase):

    def test_samples_belong_to_their_corner(self):
        corners = ["tt", "ss_cold", "ff_hot"]
        self.assertEqual(results.corner_of("ss_cold", corners), "ss_cold")
        self.assertEqual(results.corner_of("ff_hot_sample_7", corners), "ff_hot")

    def test_unknown_place_fails(self):
        with self.assertRaises(results.ResultsError):
            results.corner_of("nokit_hot", ["tt", "ss_cold"])


class Values(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        path = self.folder / "values.csv"
        path.write_text(text)
        return path

    def test_rows_read(self):
        path = self.write("row,where,value,unit,netlist\namplitude,tt,506.2,mV,extracted\namplitude,ss_cold,480,mV,extracted\n")
        self.assertEqual(len(results.read_values(path)["amplitude"]), 2)

    def test_missing_file_fails(self):
        with self.assertRaises(results.ResultsError):
            results.read_values(self.folder / "none.csv")

    def test_garbled_value_fails(self):
        path = self.write("row,where,value,unit,netlist\namplitude,tt,five,mV,extracted\n")
        with self.assertRaises(results.ResultsError):
            results.read_values(path)

    def test_missing_columns_fail(self):
        with self.assertRaises(results.ResultsError):
            results.read_values(self.write("row,value\namplitude,500\n"))

    def test_worst_of_a_window_either_order(self):
        spec = {"min": 450, "max": 550}
        low, high = ("ss_cold", 460.0, "mV", "x"), ("ff_hot", 530.0, "mV", "x")
        self.assertEqual(results.worst(spec, [low, high])[0], "ss_cold")
        self.assertEqual(results.worst(spec, [high, low])[0], "ss_cold")

    def test_worst_of_a_ceiling_either_order(self):
        spec = {"max": -112}
        quiet, loud = ("ss_cold", -116.0, "dBc/Hz", "x"), ("tt", -106.4, "dBc/Hz", "x")
        self.assertEqual(results.worst(spec, [quiet, loud])[0], "tt")
        self.assertEqual(results.worst(spec, [loud, quiet])[0], "tt")
        self.assertFalse(results.met(spec, -106.4))
        self.assertTrue(results.met(spec, -116.0))


if __name__ == "__main__":
    unittest.main()
