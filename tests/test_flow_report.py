# ============================================================================
# test_flow_report.py  tests of the flow figure reader
# ============================================================================
import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import flow_report  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(*arguments):
    """Run the script's main and return (exit code, figures, messages)."""
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        code = flow_report.main(list(arguments))
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return code, figures, errors.getvalue()


def folder(*arguments):
    return ["--logs", case(arguments[0]), "--reports", case(arguments[1])]


# ---------------------------------------------------------------- known answers
class KnownAnswer(unittest.TestCase):

    def test_figures(self):
        code, figures, _ = run(*folder("flow_known", "flow_known"))
        self.assertEqual(code, 0)
        self.assertEqual(figures["route_violations"], 3)
        self.assertAlmostEqual(figures["setup_slack_slow_ns"], 1.25, places=4)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.36, places=4)
        self.assertAlmostEqual(figures["setup_slack_fast_ns"], 3.28, places=4)
        self.assertAlmostEqual(figures["hold_slack_fast_ns"], -0.21, places=4)
        self.assertAlmostEqual(figures["area_um2"], 1234.5, places=4)
        self.assertAlmostEqual(figures["cell_area_um2"], 456.7, places=4)

    def test_kept_cells(self):
        count = flow_report.check_kept(case("flow_kept.sv"), case("flow_kept.v"))
        self.assertEqual(count, 3)

    def test_kept_cells_in_figures(self):
        code, figures, _ = run(*folder("flow_known", "flow_known"),
                               "--rtl", case("flow_kept.sv"), "--netlist", case("flow_kept.v"))
        self.assertEqual(code, 0)
        self.assertEqual(figures["kept_cells"], 3)


# ---------------------------------------------------------------- worst of several
class Worst(unittest.TestCase):

    def test_both_orders(self):
        first = flow_report.worst_slack(case("flow_order_a.rpt"), "slow", "max")
        second = flow_report.worst_slack(case("flow_order_b.rpt"), "slow", "max")
        self.assertAlmostEqual(first, 1.3, places=4)
        self.assertAlmostEqual(second, 1.3, places=4)


# ---------------------------------------------------------------- bad input
class BadInput(unittest.TestCase):

    def test_garbled_slack(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.worst_slack(case("flow_garbled/6_setup_slow.rpt"), "slow", "max")

    def test_no_paths(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.worst_slack(case("flow_no_paths.rpt"), "slow", "max")

    def test_wrong_corner(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.worst_slack(case("flow_wrong_corner.rpt"), "slow", "max")

    def test_wrong_path_type(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.worst_slack(case("flow_order_a.rpt"), "slow", "min")

    def test_status_against_sign(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.worst_slack(case("flow_wrong_status.rpt"), "slow", "max")

    def test_missing_violations(self):
        code, figures, errors = run(*folder("flow_garbled", "flow_known"))
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("detailedroute__route__drc_errors", errors)

    def test_garbled_metrics(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.metric(case("flow_garbled/6_report.json"), "finish__design__die__area")

    def test_missing_report(self):
        scratch = tempfile.mkdtemp()
        try:
            for name in os.listdir(case("flow_known")):
                shutil.copy(os.path.join(case("flow_known"), name), scratch)
            os.remove(os.path.join(scratch, "6_hold_fast.rpt"))
            code, figures, errors = run("--logs", scratch, "--reports", scratch)
        finally:
            shutil.rmtree(scratch)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("6_hold_fast.rpt", errors)

    def test_missing_kept_cell(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.check_kept(case("flow_kept.sv"), case("flow_kept_missing.v"))

    def test_resized_kept_cell(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.check_kept(case("flow_kept.sv"), case("flow_kept_resized.v"))


if __name__ == "__main__":
    unittest.main()
