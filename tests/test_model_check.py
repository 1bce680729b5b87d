# ============================================================================
# test_model_check.py  tests of the model check and March scripts
# ============================================================================
import os
import pathlib
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "scripts"))

import march  # noqa: E402
import model_check  # noqa: E402

ROW = ["ck_wlen_ns", "wlen_wl_ns", "wl_done_ns", "done_le_ns"]


def model_figures():
    stages = {mode: {stage: 0.25 + 0.125 * index + (0.5 if mode == "lp" else 0.0)
                     for index, stage in enumerate(model_check.STAGES)} for mode in ("fast", "lp")}
    energies = {"fast": {"read": 3.0, "write": 1.5}, "lp": {"read": 2.0, "write": 1.0}}
    return model_check.model_figures(stages, energies, 0.0375)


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

    def test_whole_macro(self):
        self.assertAlmostEqual(model_check.whole_macro(0.5, 0.1), 2.1)
        self.assertAlmostEqual(model_check.whole_macro(0.1, 0.5), 8.1)

    def test_figures_file_round_trip(self):
        figures = model_figures()
        text = model_check.figures_file("ss", figures, "1.08 V")
        self.assertIn("localparam real SS_CK_TO_WLEN_FAST_NS", text)
        self.assertIn("localparam real SS_STANDBY_UA", text)
        self.assertEqual(model_check.header_figures(text, "ss"), figures)
        self.assertEqual(len(figures), 17)
        self.assertEqual(figures["SENSE_LATCH_LP_NS"], 1.25)
        self.assertEqual(figures["WRITE_ENERGY_FAST_PJ"], 1.5)
        self.assertEqual(figures["READ_ENERGY_LP_PJ"], 2.0)

    def test_drift_both_orders(self):
        fresh = {"A_NS": 1.0, "B_PJ": 2.0}
        self.assertAlmostEqual(model_check.drift_pct({"A_NS": 1.01, "B_PJ": 2.04}, fresh), 2.0)
        self.assertAlmostEqual(model_check.drift_pct({"A_NS": 1.03, "B_PJ": 2.02}, fresh), 3.0)
        self.assertAlmostEqual(model_check.drift_pct({"A_NS": 0.5, "B_PJ": 2.0}, fresh), 50.0)
        self.assertAlmostEqual(model_check.drift_pct({"A_NS": 2.0, "B_PJ": 2.0}, fresh), 100.0)
        self.assertEqual(model_check.drift_pct(dict(fresh), fresh), 0.0)

    def test_march_counts(self):
        self.assertEqual(march.counts("fast_failures = 0\nlp_failures = 80\n"), {"fast_failures": 0, "lp_failures": 80})
        self.assertEqual(march.counts("lp_failures = 3\nfast_failures = 12\n"), {"fast_failures": 12, "lp_failures": 3})


# ---------------------------------------------------------------- the model at each corner
class ModelCorners(unittest.TestCase):

    def test_each_corner_reads_its_own_file(self):
        root = HERE.parent
        with tempfile.TemporaryDirectory() as folder:
            for corner in model_check.CORNERS:
                figures = model_check.header_figures((root / "rtl" / f"wramlet_figures_{corner}.svh").read_text(), corner)
                found = model_check.read_model(pathlib.Path(folder), corner, root / "rtl", corner)
                for mode, suffix in model_check.MODES:
                    total = sum(figures[f"{model_check.STAGE_PARAMETERS[stage]}_{suffix}_NS"] for stage in model_check.STAGES)
                    self.assertAlmostEqual(found[f"model_{mode}_access_ns"], total, delta=0.001, msg=f"{corner} {mode}")

    def test_unknown_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_check.CheckError):
                model_check.read_model(pathlib.Path(folder), "unknown", HERE.parent / "rtl", "xx")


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

    def test_figures_file_missing_or_garbled(self):
        text = model_check.figures_file("tt", model_figures(), "1.2 V")
        with self.assertRaises(model_check.CheckError):
            model_check.header_figures(text, "ss")
        with self.assertRaises(model_check.CheckError):
            model_check.header_figures(text.replace("= 0.5;", "= 0.5x;"), "tt")
        committed = model_check.header_figures(text.replace("localparam real TT_STANDBY_UA", "// "), "tt")
        with self.assertRaises(model_check.CheckError):
            model_check.drift_pct(committed, model_figures())
        with self.assertRaises(model_check.CheckError):
            model_check.drift_pct(model_figures(), {})

    def test_cells_not_set(self):
        model_check.check_cells_set({"cell_0_split": 1.0, "cell_1_split": 0.99, "standby_ua": 0.1}, "deck.log")
        with self.assertRaisesRegex(model_check.CheckError, "1 cells are not set, the first cell_1_split"):
            model_check.check_cells_set({"cell_0_split": 1.0, "cell_1_split": 0.5}, "deck.log")
        with self.assertRaisesRegex(model_check.CheckError, "2 cells are not set, the first cell_2_split"):
            model_check.check_cells_set({"cell_10_split": 0.0, "cell_2_split": 0.79, "cell_3_split": 1.0}, "deck.log")

    def test_march_missing_or_garbled(self):
        with self.assertRaises(ValueError):
            march.counts("fast_failures = 0\n")
        with self.assertRaises(ValueError):
            march.counts("fast_failures = 0\nlp_failures = x\n")
        with self.assertRaises(ValueError):
            march.counts("fast_failures = 0\nfast_failures = 1\nlp_failures = 0\n")


if __name__ == "__main__":
    unittest.main()
