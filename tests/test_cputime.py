# ------------------------------------------------------------------------------
# test_cputime.py    Tests of the sign-off CPU time sampler
# ------------------------------------------------------------------------------

import csv
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "cputime.py"

# burns 0.8 s of its own CPU time, then idles long enough to be sampled again
BURN = "import time\nwhile time.process_time() < 0.8: pass\ntime.sleep(0.6)"


class Sampler(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_shell(self, work):
        out, stop = self.folder / "cpu.csv", self.folder / "stop"
        script = (f"{sys.executable} {SCRIPT} {out} {stop} &\n{work}\ntouch {stop}\nwait\n")
        subprocess.run(["sh", "-c", script], cwd=self.folder, check=True, timeout=60)
        with out.open(newline="") as handle:
            return list(csv.DictReader(handle))

    def test_busy_child_is_counted_with_its_folder(self):
        (self.folder / "bench").mkdir()
        rows = self.run_shell(f"cd bench && {sys.executable} -c '{BURN}'")
        busy = [row for row in rows if row["folder"].endswith("/bench") and float(row["cpu_s"]) > 0.1]
        self.assertEqual(len(busy), 1)
        self.assertGreater(float(busy[0]["cpu_s"]), 0.6)
        self.assertLess(float(busy[0]["cpu_s"]), 1.0)

    def test_idle_children_count_near_zero(self):
        rows = self.run_shell("sleep 0.6")
        self.assertTrue(rows)
        self.assertLess(sum(float(row["cpu_s"]) for row in rows), 0.1)

    def test_wrong_arguments_fail(self):
        done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True)
        self.assertEqual(done.returncode, 2)


if __name__ == "__main__":
    unittest.main()
