# ============================================================================
# test_sequencer_tb.py  tests of the sequencer bench runner
# ============================================================================
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "scripts", "sequencer_tb.py")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import sequencer_tb  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_script(environment=None):
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


# ---------------------------------------------------------------- figures
class ReadFigures(unittest.TestCase):

    def test_counts_of_a_failing_run(self):
        values = sequencer_tb.check_log(case("sequencer_tb_three_failures.log"))
        self.assertEqual(values, {"failures": 3, "unknown_outputs": 0})

    def test_unknown_outputs_kept_apart_from_failures(self):
        values = sequencer_tb.check_log(case("sequencer_tb_unknown_rd.log"))
        self.assertEqual(values, {"failures": 0, "unknown_outputs": 16})

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(sequencer_tb.BenchError, "unknown_outputs"):
            sequencer_tb.check_log(case("sequencer_tb_no_reset_line.log"))

    def test_garbled_count_fails(self):
        with self.assertRaisesRegex(sequencer_tb.BenchError, "not a count"):
            sequencer_tb.check_log(case("sequencer_tb_garbled.log"))

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(sequencer_tb.BenchError, "twice"):
            sequencer_tb.check_log(case("sequencer_tb_twice.log"))

    def test_run_without_cell_delays_fails(self):
        with self.assertRaisesRegex(sequencer_tb.BenchError, "SDF"):
            sequencer_tb.check_log(case("sequencer_tb_no_sdf.log"))

    def test_stopped_run_fails(self):
        with self.assertRaisesRegex(sequencer_tb.BenchError, "did not finish"):
            sequencer_tb.check_log(case("sequencer_tb_watchdog.log"))


# ---------------------------------------------------------------- whole run
class WholeRun(unittest.TestCase):

    def test_clean_tree_passes(self):
        result = run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("failures = 0", result.stdout.splitlines())
        self.assertIn("unknown_outputs = 0", result.stdout.splitlines())

    def test_missing_kit_fails(self):
        environment = dict(os.environ, PDK_ROOT="/nonexistent")
        result = run_script(environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures", result.stdout)


if __name__ == "__main__":
    unittest.main()
