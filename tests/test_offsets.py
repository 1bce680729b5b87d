# ============================================================================
# test_offsets.py  tests of the sense amp offset script
# ============================================================================
import io
import os
import subprocess
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "offsets.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import offsets  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(*arguments):
    """Run the script's main and return (exit code, figures, messages)."""
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        code = offsets.main(list(arguments))
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return code, figures, errors.getvalue()


# ---------------------------------------------------------------- known answers
class KnownAnswer(unittest.TestCase):

    def test_each_offset(self):
        # amps switch between 8 and 12 mV, -4 and 0 mV, 4 and 8 mV
        found, erratic, unresolved = offsets.sweep_offsets(case("offsets_known.txt"))
        self.assertAlmostEqual(found["so_d_000"], 0.010, places=9)
        self.assertAlmostEqual(found["so_d_001"], -0.002, places=9)
        self.assertAlmostEqual(found["so_d_002"], 0.006, places=9)
        self.assertEqual(erratic, [])
        self.assertEqual(unresolved, 0)

    def test_figures(self):
        code, figures, _ = run(case("offsets_known.txt"), "--splits", case("splits_known.txt"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["offset_mv"], 10.0, places=3)
        self.assertAlmostEqual(figures["offset_mean_mv"], 14.0 / 3, places=3)
        self.assertAlmostEqual(figures["split_min_mv"], 30.0, places=3)
        self.assertAlmostEqual(figures["ratio"], 3.0, places=3)

    def test_non_monotonic_amp_counts_low_reads(self):
        # four low reads of seven place the offset between 0 and 4 mV
        found, erratic, _ = offsets.sweep_offsets(case("offsets_erratic.txt"))
        self.assertAlmostEqual(found["so_d_000"], 0.002, places=9)
        self.assertEqual(erratic, ["so_d_000"])

    def test_negative_split_gives_negative_ratio(self):
        code, figures, _ = run(case("offsets_known.txt"), "--splits", case("splits_negative.txt"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["ratio"], -3.0, places=3)


# ---------------------------------------------------------------- worst of unequal values
class WorstPick(unittest.TestCase):

    def test_largest_offset_in_both_orders(self):
        for name in ("offsets_order_a.txt", "offsets_order_b.txt"):
            code, figures, _ = run(case(name))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["offset_mv"], 10.0, places=3, msg=name)
            self.assertAlmostEqual(figures["offset_mean_mv"], -2.0, places=3, msg=name)

    def test_least_split_in_both_orders(self):
        for name in ("splits_order_a.txt", "splits_order_b.txt"):
            code, figures, _ = run(case("offsets_known.txt"), "--splits", case(name))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["split_min_mv"], 30.0, places=3, msg=name)
            self.assertAlmostEqual(figures["ratio"], 3.0, places=3, msg=name)


# ---------------------------------------------------------------- bad input
class BadInput(unittest.TestCase):

    def assertFails(self, *arguments):
        result = subprocess.run([sys.executable, SCRIPT] + list(arguments),
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0, msg=result.stdout)
        self.assertNotIn("offset_mv", result.stdout)

    def test_missing_decisions(self):
        self.assertFails(case("no_such_file.txt"))

    def test_garbled_decisions(self):
        self.assertFails(case("offsets_garbled.txt"))

    def test_decisions_without_input(self):
        self.assertFails(case("offsets_no_input.txt"))

    def test_amp_that_never_switches(self):
        self.assertFails(case("offsets_unswitched.txt"))

    def test_missing_splits(self):
        self.assertFails(case("offsets_known.txt"), "--splits", case("no_such_file.txt"))

    def test_garbled_splits(self):
        self.assertFails(case("offsets_known.txt"), "--splits", case("splits_garbled.txt"))


if __name__ == "__main__":
    unittest.main()
