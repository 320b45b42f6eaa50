# ------------------------------------------------------------------------------
# test_ota.py    Tests of the OTA bench's worse-margin figures
# ------------------------------------------------------------------------------

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wigtone import ota  # noqa: E402

CASE = Path(__file__).parent / "cases" / "ota_run.log"


class Worst(unittest.TestCase):

    def test_known_log(self):
        figures = ota.worst(ota.printed(CASE.read_text()))
        self.assertEqual(figures["ota_pm_steady_deg"], 71.0)
        self.assertEqual(figures["ota_pm_window_deg"], 64.0)

    def test_either_order(self):
        for low, high in ((50.0, 80.0), (80.0, 50.0)):
            figures = {"ota_pm_slow_lo_deg": low, "ota_pm_slow_hi_deg": high,
                       "ota_pm_fast_lo_deg": high, "ota_pm_fast_hi_deg": low}
            result = ota.worst(figures)
            self.assertEqual(result["ota_pm_steady_deg"], 50.0)
            self.assertEqual(result["ota_pm_window_deg"], 50.0)

    def test_loop_below_unity_reads_zero(self):
        figures = {"ota_pm_slow_lo_deg": 0.0, "ota_pm_slow_hi_deg": 88.0,
                   "ota_pm_fast_lo_deg": 70.0, "ota_pm_fast_hi_deg": 72.0}
        self.assertEqual(ota.worst(figures)["ota_pm_steady_deg"], 0.0)

    def test_missing_end_fails(self):
        figures = ota.printed(CASE.read_text().replace("ota_pm_slow_hi_deg", "ota_pm_slow_xx_deg"))
        with self.assertRaises(ota.MeasureError):
            ota.worst(figures)

    def test_garbled_value_fails(self):
        figures = ota.printed(CASE.read_text().replace("7.100000e+01", "nan"))
        with self.assertRaises(ota.MeasureError):
            ota.worst(figures)


class Command(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_prints_figures(self):
        shutil.copy(CASE, self.folder / "run.log")
        self.assertEqual(ota.main([str(self.folder)]), 0)

    def test_missing_log_fails(self):
        self.assertEqual(ota.main([str(self.folder)]), 1)
