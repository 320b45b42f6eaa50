# ------------------------------------------------------------------------------
# test_forms.py    Tests of the load benches on both device forms
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import forms  # noqa: E402

CASE = ROOT / "tests" / "cases" / "forms"


class Known(unittest.TestCase):

    def test_code0_difference_and_its_shift(self):
        _, code0 = forms.compare(CASE)
        # core 100 fF and bank 70 fF more on the finger form at tt
        extra, shift = code0["tt"]
        self.assertAlmostEqual(extra, 170.0, places=6)
        self.assertAlmostEqual(shift, -2440 * 170 / 8500, places=6)
        self.assertAlmostEqual(code0["ss_cold"][0], 160.0, places=6)
        self.assertAlmostEqual(code0["ff_hot"][0], 130.0, places=6)

    def test_more_capacitance_lowers_the_frequency(self):
        self.assertLess(forms.shift_mhz(85.0), 0)
        self.assertAlmostEqual(forms.shift_mhz(-85.0), 24.4, places=6)

    def test_rows_take_fingers_minus_folded(self):
        rows, _ = forms.compare(CASE)
        row = next(row for row in rows if row[:3] == ("wt_core", "c_side_ff", "tt"))
        self.assertEqual(row[3:], (438.6, 338.6, row[3] - row[4]))
        self.assertAlmostEqual(row[5], 100.0, places=6)

    def test_every_corner_and_figure_is_listed(self):
        rows, code0 = forms.compare(CASE)
        self.assertEqual(list(code0), ["tt", "ss_cold", "ff_hot"])
        self.assertEqual(len(rows), 3 * (3 + 4))


class Broken(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp()) / "forms"
        shutil.copytree(CASE, self.folder)
        self.log = self.folder / "wt_bank_folded" / "spec" / "load" / "ff_hot" / "run.log"

    def tearDown(self):
        shutil.rmtree(self.folder.parent)

    def test_missing_run_fails(self):
        self.log.unlink()
        with self.assertRaises(forms.FormsError):
            forms.compare(self.folder)

    def test_missing_figure_fails(self):
        self.log.write_text(self.log.read_text().replace("c_code0_side_ff", "c_other_ff"))
        with self.assertRaisesRegex(forms.FormsError, "c_code0_side_ff"):
            forms.compare(self.folder)

    def test_garbled_figure_fails(self):
        for garbled in ("1.7e3.2", "nan", "inf"):
            text = self.log.read_text()
            value = text.split("c_lp_ff = ")[1].split("\n")[0]
            self.log.write_text(text.replace(f"c_lp_ff = {value}", f"c_lp_ff = {garbled}"))
            with self.assertRaisesRegex(forms.FormsError, "not a number"):
                forms.compare(self.folder)

    def test_command_fails_without_runs(self):
        shutil.rmtree(self.folder / "wt_core_fingers")
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "forms.py"), str(self.folder)],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("wt_core_fingers", done.stderr)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
