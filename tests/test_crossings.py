# ============================================================================
# test_crossings.py  tests of the crossing run reader
# ============================================================================
import os
import pathlib
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = pathlib.Path(HERE) / "cases"

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings  # noqa: E402

LIMITS = {
    "cell_snm.read_mv": ("min", 50.0, "mV"),
    "sense_lp.ratio":   ("min", 1.5, "x"),
    "access_lp.tcq_ns": ("max", 50.0, "ns"),
}


# ---------------------------------------------------------------- reading logs
class Reading(unittest.TestCase):

    def test_status_and_minutes(self):
        self.assertEqual(crossings.read_log(CASES / "crossings_mismatch.log"), (0, 0.5))
        self.assertEqual(crossings.read_log(CASES / "crossings_crashed.log"), (1, 3.0))

    def test_log_without_header(self):
        self.assertEqual(crossings.read_log(CASES / "crossings_no_header.log"), (None, None))


class Values(unittest.TestCase):

    ROWS = {"split_lp": "sense_lp.ratio", "read_snm": "cell_snm.read_mv"}

    def test_least_and_greatest_of_a_row(self):
        values = crossings.read_values(CASES / "crossings_values.csv", "sense_lp", self.ROWS, 2)
        self.assertEqual(values, {"ratio": (25.92, 33.46)})

    def test_short_row_left_out(self):
        self.assertEqual(crossings.read_values(CASES / "crossings_values.csv", "sense_lp", self.ROWS, 3), {})
        self.assertEqual(crossings.read_values(CASES / "crossings_values.csv", "cell_snm", self.ROWS, 32), {})

    def test_voided_sample_left_out(self):
        self.assertEqual(crossings.read_values(CASES / "crossings_values_void.csv", "sense_lp", self.ROWS, 2), {})

    def test_missing_file(self):
        self.assertEqual(crossings.read_values(CASES / "no_such_values.csv", "sense_lp", self.ROWS, 2), {})


class RunLogs(unittest.TestCase):

    def test_echoed_figures(self):
        figures = crossings.read_run_logs(CASES / "crossings_runs_clean", "access_lp")
        self.assertEqual(figures["tcq_ns"], (4.8031, 4.8031))
        self.assertEqual(figures["ck_wlen_ns"], (1.3647, 1.3647))

    def test_failed_measure_gives_nothing(self):
        self.assertEqual(crossings.read_run_logs(CASES / "crossings_runs_failed", "access_lp"), {})

    def test_range_over_samples(self):
        figures = crossings.read_run_logs(CASES / "crossings_runs_pair", "sense_lp")
        self.assertEqual(figures["split"], (0.6, 0.7))

    def test_no_logs(self):
        self.assertEqual(crossings.read_run_logs(CASES / "crossings_runs_clean", "sense_lp"), {})


# ---------------------------------------------------------------- judging
class Judging(unittest.TestCase):

    def judge(self, bench, figure, status, figures):
        return crossings.judge(bench, figure, LIMITS, status, figures)

    def test_least_of_a_floor(self):
        self.assertEqual(self.judge("cell_snm", "read_mv", 0, {"read_mv": (49.0, 300.0)})[::3], (49.0, "miss"))
        self.assertEqual(self.judge("cell_snm", "read_mv", 0, {"read_mv": (51.0, 300.0)})[::3], (51.0, "pass"))

    def test_greatest_of_a_ceiling(self):
        self.assertEqual(self.judge("access_lp", "tcq_ns", 0, {"tcq_ns": (3.0, 51.0)})[::3], (51.0, "miss"))
        self.assertEqual(self.judge("access_lp", "tcq_ns", 0, {"tcq_ns": (3.0, 49.0)})[::3], (49.0, "pass"))

    def test_crashed_run_fails(self):
        status, _ = crossings.read_log(CASES / "crossings_crashed.log")
        self.assertEqual(self.judge("access_lp", "tcq_ns", status, {"tcq_ns": (5.5, 5.5)})[3], "failed")

    def test_missing_figure_fails(self):
        self.assertEqual(self.judge("sense_lp", "ratio", 0, {"split": (0.5, 0.6)})[3], "failed")

    def test_log_without_header_fails(self):
        status, _ = crossings.read_log(CASES / "crossings_no_header.log")
        self.assertEqual(self.judge("cell_snm", "read_mv", status, {"read_mv": (200.0, 210.0)})[3], "failed")

    def test_not_a_number_fails(self):
        self.assertEqual(self.judge("sense_lp", "ratio", 0, {"ratio": (float("nan"), float("nan"))})[3], "failed")


if __name__ == "__main__":
    unittest.main()
