# ============================================================================
# test_patterns_page.py  tests of the second pattern's page
# ============================================================================
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RUNS = pathlib.Path(HERE) / "cases" / "patterns_runs"
SCRIPT = os.path.join(ROOT, "scripts", "patterns_page.py")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import patterns_page  # noqa: E402


def run(bench, corner):
    return RUNS / "spec" / bench / corner


# ---------------------------------------------------------------- reading runs
class Reading(unittest.TestCase):

    def test_clean_run(self):
        self.assertEqual(patterns_page.read_run(run("pattern2_fast", "tt")), (0, None))

    def test_wrong_bits_counted(self):
        self.assertEqual(patterns_page.read_run(run("pattern2_fast", "ss")), (3, None))

    def test_stop_fails_despite_echoed_zero(self):
        errors, reason = patterns_page.read_run(run("pattern2_lp", "tt"))
        self.assertIsNone(errors)
        self.assertEqual(reason, "stopped, timestep too small at 905.93 ns (xdut.xctrl.n59)")

    def test_no_bit_errors_line(self):
        self.assertEqual(patterns_page.read_run(run("pattern2_lp", "ff")), (None, "no bit_errors line"))

    def test_garbled_line(self):
        self.assertEqual(patterns_page.read_run(run("pattern2_lp", "ss")), (None, "garbled bit_errors line"))

    def test_two_lines_garbled(self):
        self.assertEqual(patterns_page.read_run(run("pattern2_fast", "ff")), (None, "garbled bit_errors line"))

    def test_failed_measure(self):
        self.assertEqual(patterns_page.read_run(run("pattern2_lp", "sf")), (None, "a measure failed"))

    def test_missing_log(self):
        self.assertEqual(patterns_page.read_run(run("pattern2_lp", "fs")), (None, "no simulator log"))

    def test_conditions(self):
        self.assertEqual(patterns_page.run_conditions(run("pattern2_fast", "tt"), "vdd"), (1.2, 27.0))
        self.assertEqual(patterns_page.run_conditions(run("pattern2_lp", "tt"), "vdd_lp"), (1.0, 27.0))
        self.assertEqual(patterns_page.run_conditions(run("pattern2_lp", "fs"), "vdd_lp"), (None, None))


class Minutes(unittest.TestCase):

    def test_command_file_to_log(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            shutil.copy(run("pattern2_fast", "tt") / "run.log", folder)
            shutil.copy(run("pattern2_fast", "tt") / "run.log.cmd", folder)
            os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
            os.utime(folder / "run.log", (2500.0, 2500.0))
            self.assertAlmostEqual(patterns_page.run_minutes(folder), 25.0)

    def test_missing_command_file(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(run("pattern2_fast", "tt") / "run.log", folder)
            self.assertIsNone(patterns_page.run_minutes(pathlib.Path(folder)))


# ---------------------------------------------------------------- page
class Page(unittest.TestCase):

    def test_every_run_has_a_line(self):
        rows, failures = patterns_page.results(RUNS)
        self.assertEqual(len(rows), 10)
        # only pattern2_fast at tt is clean
        self.assertEqual(failures, 9)
        results = {(row[0], row[2]): row[-1] for row in rows}
        self.assertEqual(results[("pattern2_fast", "tt")], "pass")
        self.assertEqual(results[("pattern2_fast", "ss")], "failed: 3 bits wrong")
        self.assertTrue(results[("pattern2_lp", "tt")].startswith("failed: stopped, timestep too small"))
        self.assertEqual(results[("pattern2_lp", "fs")], "failed: no simulator log")

    def test_page_says_failed(self):
        rows, failures = patterns_page.results(RUNS)
        text = patterns_page.document(rows, failures, "abc1234", 7)
        self.assertIn("9 of 10 runs failed", text)
        self.assertIn("seed 7", text)
        self.assertNotIn("read 0 bits wrong", text)

    def test_command_fails_on_failed_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            page = os.path.join(folder, "patterns.rst")
            done = subprocess.run([sys.executable, SCRIPT, str(RUNS), "-o", page], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("no bit_errors line", pathlib.Path(page).read_text())

    def test_command_fails_on_missing_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            page = os.path.join(folder, "patterns.rst")
            done = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "absent"), "-o", page],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(os.path.exists(page))


if __name__ == "__main__":
    unittest.main()
