# ============================================================================
# test_model_check.py  tests of the model check and March scripts
# ============================================================================
import os
import pathlib
import sys
import unittest

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "scripts"))

import march  # noqa: E402
import model_check  # noqa: E402

ROW = ["ck_wlen_ns", "wlen_wl_ns", "wl_done_ns", "done_le_ns"]


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- known answers
class KnownAnswer(unittest.TestCase):

    def test_row_figures(self):
        found = model_check.parse_figures(case("model_check_row.log"), ROW)
        self.assertEqual(found, {"ck_wlen_ns": 0.51359, "wlen_wl_ns": 0.33569, "wl_done_ns": 0.11137, "done_le_ns": 0.33638})

    def test_error_percent(self):
        self.assertAlmostEqual(model_check.access_error_pct(2.2, 2.0), 10.0)
        self.assertAlmostEqual(model_check.access_error_pct(1.8, 2.0), 10.0)
        self.assertAlmostEqual(model_check.access_error_pct(4.0, 2.0), 100.0)
        self.assertAlmostEqual(model_check.access_error_pct(2.0, 4.0), 50.0)

    def test_slower_edge_both_orders(self):
        rise = {"done_sae": 0.11, "sae_latch": 0.32, "latch_dout": 0.13}
        fall = {"done_sae": 0.11, "sae_latch": 0.39, "latch_dout": 0.12}
        self.assertIs(model_check.slower_edge({"rise": rise, "fall": fall}), fall)
        self.assertIs(model_check.slower_edge({"fall": fall, "rise": rise}), fall)
        self.assertIs(model_check.slower_edge({"rise": fall, "fall": rise}), fall)

    def test_flatten_drops_listed_cells(self):
        lines = model_check.flatten(CASES / "model_check_deck.sp", {"leaf"})
        text = "\n".join(lines)
        self.assertNotIn("subckt leaf", text)
        self.assertIn(".subckt top A B", text)
        self.assertIn("Xdut a b top", text)

    def test_march_counts(self):
        self.assertEqual(march.counts("fast_failures = 0\nlp_failures = 80\n"), {"fast_failures": 0, "lp_failures": 80})
        self.assertEqual(march.counts("lp_failures = 3\nfast_failures = 12\n"), {"fast_failures": 12, "lp_failures": 3})


# ---------------------------------------------------------------- bad input
class BadInput(unittest.TestCase):

    def test_failed_measure(self):
        text = case("model_check_failed.log")
        self.assertEqual(model_check.failed_measures(text), ["t_done"])
        with self.assertRaises(model_check.CheckError):
            model_check.parse_figures(text, ROW + ["t_done"])

    def test_garbled(self):
        with self.assertRaises(model_check.CheckError):
            model_check.parse_figures(case("model_check_garbled.log"), ["wlen_wl_ns"])
        with self.assertRaises(model_check.CheckError):
            model_check.parse_figures(case("model_check_garbled.log"), ["wl_done_ns"])

    def test_missing(self):
        with self.assertRaises(model_check.CheckError):
            model_check.parse_figures(case("model_check_garbled.log"), ["done_le_ns"])
        with self.assertRaises(model_check.CheckError):
            model_check.parse_figures("", ["tcq_ns"])

    def test_stopped_run(self):
        errors = model_check.log_errors(case("model_check_stopped.log"))
        self.assertEqual(len(errors), 2)

    def test_no_access_time(self):
        with self.assertRaises(model_check.CheckError):
            model_check.access_error_pct(2.0, 0.0)
        with self.assertRaises(model_check.CheckError):
            model_check.slower_edge({})

    def test_march_missing_or_garbled(self):
        with self.assertRaises(ValueError):
            march.counts("fast_failures = 0\n")
        with self.assertRaises(ValueError):
            march.counts("fast_failures = 0\nlp_failures = x\n")
        with self.assertRaises(ValueError):
            march.counts("fast_failures = 0\nfast_failures = 1\nlp_failures = 0\n")


if __name__ == "__main__":
    unittest.main()
