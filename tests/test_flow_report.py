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


def scratch_reports():
    """A folder with the known figures and the known input-pin reports."""
    scratch = tempfile.mkdtemp()
    for source in ("flow_known", "flow_pins"):
        for name in os.listdir(case(source)):
            shutil.copy(os.path.join(case(source), name), scratch)
    return scratch


SETUP = {
    "slow": {"A": 0.620, "D": 0.710, "WEN": 0.550, "CSN": 0.800, "SPD": 0.480},
    "fast": {"A": 0.310, "D": 0.360, "WEN": 0.270, "CSN": 0.420, "SPD": 0.240},
}
HOLD = {
    "slow": {"A": -0.120, "D": -0.150, "WEN": 0.040, "CSN": -0.210, "SPD": 0.070},
    "fast": {"A": -0.030, "D": -0.060, "WEN": 0.110, "CSN": -0.090, "SPD": 0.020},
}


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

    def test_pin_times(self):
        times = flow_report.pin_times(case("flow_pins"), case("flow_pins.sdc"))
        self.assertEqual(len(times), 20)
        for corner in ("slow", "fast"):
            for group in ("A", "D", "WEN", "CSN", "SPD"):
                self.assertAlmostEqual(times[f"setup_ns_{corner}_{group}"], SETUP[corner][group], places=6)
                self.assertAlmostEqual(times[f"hold_ns_{corner}_{group}"], HOLD[corner][group], places=6)

    def test_pin_times_printed(self):
        scratch = scratch_reports()
        try:
            output = io.StringIO()
            with redirect_stdout(output):
                code = flow_report.main(["--logs", scratch, "--reports", scratch,
                                         "--sdc", case("flow_pins.sdc")])
        finally:
            shutil.rmtree(scratch)
        self.assertEqual(code, 0)
        self.assertIn("setup_ns_slow_CSN = 0.800\n", output.getvalue())
        self.assertIn("hold_ns_fast_WEN = 0.110\n", output.getvalue())
        self.assertIn("setup_slack_slow_ns = 1.2500\n", output.getvalue())

    def test_project_constraints(self):
        periods, delays = flow_report.sdc_timing(os.path.join(HERE, "..", "flow", "ctrl.sdc"))
        self.assertEqual(periods, {"CK": 10.0})
        for group in ("A", "D", "WEN", "CSN", "SPD"):
            self.assertEqual(flow_report.group_timing(periods, delays, group, "ctrl.sdc"),
                             ("CK", 10.0, 2.0, 0.2))
        self.assertEqual(delays["DONE"], {"clock": "CK", "max": 4.0, "min": 0.5})


# ---------------------------------------------------------------- worst of several
class Worst(unittest.TestCase):

    def test_both_orders(self):
        first = flow_report.worst_slack(case("flow_order_a.rpt"), "slow", "max")
        second = flow_report.worst_slack(case("flow_order_b.rpt"), "slow", "max")
        self.assertAlmostEqual(first, 1.3, places=4)
        self.assertAlmostEqual(second, 1.3, places=4)

    def test_input_paths_both_orders(self):
        first = flow_report.input_slack(case("flow_pins/6_setup_slow_A.rpt"),
                                        "slow", "max", "A", "CK", 8.0, 1.5)
        second = flow_report.input_slack(case("flow_pins/6_hold_slow_A.rpt"),
                                         "slow", "min", "A", "CK", 0.0, 0.3)
        self.assertAlmostEqual(first, 5.88, places=4)
        self.assertAlmostEqual(second, 0.42, places=4)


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

    def test_missing_pin_report(self):
        scratch = scratch_reports()
        try:
            os.remove(os.path.join(scratch, "6_hold_fast_CSN.rpt"))
            code, figures, errors = run("--logs", scratch, "--reports", scratch,
                                        "--sdc", case("flow_pins.sdc"))
        finally:
            shutil.rmtree(scratch)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("6_hold_fast_CSN.rpt", errors)

    def test_garbled_pin_report(self):
        scratch = scratch_reports()
        try:
            shutil.copy(case("flow_pins_garbled.rpt"), os.path.join(scratch, "6_setup_slow_A.rpt"))
            code, figures, errors = run("--logs", scratch, "--reports", scratch,
                                        "--sdc", case("flow_pins.sdc"))
        finally:
            shutil.rmtree(scratch)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("6_setup_slow_A.rpt", errors)

    def test_path_from_other_group(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.input_slack(case("flow_pins_wrong_start.rpt"),
                                    "slow", "max", "A", "CK", 8.0, 1.5)

    def test_falling_capture(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.input_slack(case("flow_pins_fall_edge.rpt"),
                                    "slow", "max", "A", "CK", 8.0, 1.5)

    def test_input_delay_against_constraints(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.input_slack(case("flow_pins_other_delay.rpt"),
                                    "slow", "max", "A", "CK", 8.0, 1.5)

    def test_constraints_without_min_delay(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.pin_times(case("flow_pins"), case("flow_pins_no_min.sdc"))

    def test_missing_constraints(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.pin_times(case("flow_pins"), case("flow_pins_absent.sdc"))

    def test_missing_kept_cell(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.check_kept(case("flow_kept.sv"), case("flow_kept_missing.v"))

    def test_resized_kept_cell(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.check_kept(case("flow_kept.sv"), case("flow_kept_resized.v"))


if __name__ == "__main__":
    unittest.main()
