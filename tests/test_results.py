# ------------------------------------------------------------------------------
# test_results.py    Tests of the README tables from a sign-off run
# ------------------------------------------------------------------------------

import json
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import results  # noqa: E402

HEADER = "pid,command,folder,first,last,cpu_s\n"


class Files(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def test_values_read(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\namplitude,tt,506.2,mV,extracted\n"
                          "amplitude,ss_cold,480,mV,extracted\n")
        self.assertEqual(len(results.read_values(path)["amplitude"]), 2)

    def test_missing_files_fail(self):
        for reader in (results.read_values, results.read_statuses, results.read_processes):
            with self.assertRaises(results.ResultsError):
                reader(self.folder / "none")

    def test_garbled_value_fails(self):
        with self.assertRaises(results.ResultsError):
            results.read_values(self.write("values.csv", "row,where,value,unit,netlist\namplitude,tt,five,mV,x\n"))

    def test_missing_columns_fail(self):
        with self.assertRaises(results.ResultsError):
            results.read_values(self.write("values.csv", "row,value\namplitude,500\n"))
        with self.assertRaises(results.ResultsError):
            results.read_processes(self.write("cpu.csv", "pid,cpu_s\n1,2\n"))

    def test_statuses_read(self):
        report = {"checks": {"spec": {"items": [{"name": "amplitude", "status": "pass", "text": "510 mV"}]}}}
        path = self.write("report.json", json.dumps(report))
        self.assertEqual(results.read_statuses(path)["amplitude"], ("pass", "510 mV"))

    def test_report_without_spec_fails(self):
        with self.assertRaises(results.ResultsError):
            results.read_statuses(self.write("report.json", json.dumps({"checks": {}})))
        with self.assertRaises(results.ResultsError):
            results.read_statuses(self.write("report.json", "{not json"))

    def test_empty_or_garbled_process_list_fails(self):
        with self.assertRaises(results.ResultsError):
            results.read_processes(self.write("cpu.csv", HEADER))
        with self.assertRaises(results.ResultsError):
            results.read_processes(self.write("cpu.csv", HEADER + "1,ngspice,/x,0,1,lots\n"))


class Tables(unittest.TestCase):

    def test_samples_belong_to_their_corner(self):
        corners = ["tt", "ss_cold", "ff_hot"]
        self.assertEqual(results.corner_of("ss_cold", corners), "ss_cold")
        self.assertEqual(results.corner_of("ff_hot_sample_7", corners), "ff_hot")

    def test_unknown_place_fails(self):
        with self.assertRaises(results.ResultsError):
            results.corner_of("nokit_hot", ["tt", "ss_cold"])

    def test_span_of_one_and_of_several(self):
        self.assertEqual(results.span_text([("tt", 510.0, "mV", "x")]), "510 mV")
        several = [("tt_1", 520.5, "mV", "x"), ("tt_2", 498.4, "mV", "x"), ("tt", 510.0, "mV", "x")]
        self.assertEqual(results.span_text(several), "498.4 to 520.5 mV (3)")

    def test_status_and_figures_in_the_table(self):
        values = {"amplitude": [("tt", 510.0, "mV", "extracted"), ("ss_cold", 495.8, "mV", "extracted")],
                  "phase_noise": [("tt", -109.7, "dBc/Hz", "extracted")]}
        table = results.results_table(values, {"amplitude": ("pass", ""), "phase_noise": ("pending", "")}, "run A")
        line = next(row for row in table.splitlines() if row.startswith("| amplitude |"))
        self.assertIn("| 510 mV | 495.8 mV | not run | pass | run A | extracted |", line)
        noise = next(row for row in table.splitlines() if row.startswith("| phase_noise |"))
        self.assertIn("| pending | run A | model |", noise)

    def test_project_rows_from_their_own_file(self):
        own = Path(tempfile.mkdtemp()) / "own.toml"
        own.write_text('[[spec]]\nname = "startup_dip"\nfigure = "startup.dip_pct"\nmin = 50\n'
                   'unit = "%"\n')
        values = {"startup_dip": [("ff_hot", 99.9, "%", "extracted"), ("ss_cold", 71.4, "%", "extracted")]}
        table = results.results_table(values, {"startup_dip": ("pass", "")}, "run B", own)
        line = next(row for row in table.splitlines() if row.startswith("| startup_dip |"))
        self.assertIn("| at least 50 % | not run | 71.4 % | 99.9 % | pass | run B | extracted |", line)

    def test_file_without_rows_fails(self):
        with self.assertRaises(results.ResultsError):
            empty = Path(tempfile.mkdtemp()) / "empty.toml"
            empty.write_text("name = 'x'\n")
            results.results_table({}, {}, "run C", empty)

    def test_list_table_keeps_every_cell(self):
        text = results.list_table("| Row | Limit | tt |\n|---|---|---|\n| band | at least 0 MHz | 69.9 MHz |")
        self.assertEqual(text.splitlines()[3:], ["   * - Row", "     - Limit", "     - tt", "   * - band",
                                                  "     - at least 0 MHz", "     - 69.9 MHz"])

    def test_bench_of_a_run_folder(self):
        self.assertEqual(results.bench_of("/p/build/signoff/wigtone/spec/amp/tt_3"), "amp")
        self.assertEqual(results.bench_of("/p/build/signoff/wigtone/spec/step/tt/up"), "step")
        self.assertIsNone(results.bench_of("/p/build/signoff/wigtone/cells/wt_core"))

    def test_cpu_and_wall_of_known_processes(self):
        processes = [("/b/spec/amp/tt", "ngspice", 1000, 1300, 290.0),
                     ("/b/spec/amp/ss_cold", "ngspice", 1100, 1200, 95.0),
                     ("/b/spec/amp/tt", "python3", 990, 1310, 5.0),
                     ("/b/cells/wt_core", "magic", 900, 950, 40.0)]
        table = results.run_table(processes, "run A")
        self.assertIn("| amp | 2 | 6.5 | 5.3 |", table)
        self.assertIn("| other: magic | 0 | 0.7 | 0.8 |", table)
        self.assertIn("| all (run A) | 2 | 7.2 | 6.8 |", table)


if __name__ == "__main__":
    unittest.main()
