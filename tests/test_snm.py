# ============================================================================
# test_snm.py  tests of the butterfly noise-margin script
# ============================================================================
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "scripts", "snm.py")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import snm  # noqa: E402

# Ideal switches sampled every millivolt place each corner within a step.
TOLERANCE = 0.002


def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                          text=True, env=environment)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# ---------------------------------------------------------------- known answers
class KnownSquares(unittest.TestCase):

    def lobes(self, mode):
        folder = os.path.join(CASES, "snm_ideal")
        forced_q = snm.read_curve(os.path.join(folder, f"snm_{mode}_q.dat"))
        forced_qb = snm.read_curve(os.path.join(folder, f"snm_{mode}_qb.dat"))
        return snm.lobe_squares(forced_q, forced_qb)

    def test_read_lobes_in_place(self):
        upper_left, lower_right = self.lobes("read")
        self.assertAlmostEqual(upper_left, 0.6, delta=TOLERANCE)
        self.assertAlmostEqual(lower_right, 0.3, delta=TOLERANCE)

    def test_hold_lobes_in_place(self):
        upper_left, lower_right = self.lobes("hold")
        self.assertAlmostEqual(upper_left, 0.3, delta=TOLERANCE)
        self.assertAlmostEqual(lower_right, 0.6, delta=TOLERANCE)

    def test_smaller_lobe_printed_either_side(self):
        result = run_script(os.path.join(CASES, "snm_ideal"))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["read_mv"], 300, delta=1000 * TOLERANCE)
        self.assertAlmostEqual(values["hold_mv"], 300, delta=1000 * TOLERANCE)

    def test_run_folder_from_environment(self):
        environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "snm_ideal"))
        result = run_script(environment=environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(sorted(figures(result.stdout)), ["hold_mv", "read_mv"])


# ---------------------------------------------------------------- bad input
class BadInput(unittest.TestCase):

    def assert_fails(self, folder):
        result = run_script(os.path.join(CASES, folder))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_curves(self):
        self.assert_fails("snm_missing")

    def test_truncated_row(self):
        self.assert_fails("snm_garbled")

    def test_unfinished_sweep(self):
        self.assert_fails("snm_nan")

    def test_no_run_folder(self):
        environment = {key: value for key, value in os.environ.items()
                       if key != "SIGNOFF_DIR"}
        result = run_script(environment=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_swapped_files(self):
        folder = os.path.join(CASES, "snm_ideal")
        forced_q = snm.read_curve(os.path.join(folder, "snm_read_q.dat"))
        forced_qb = snm.read_curve(os.path.join(folder, "snm_read_qb.dat"))
        with self.assertRaises(snm.CurveError):
            snm.lobe_squares(forced_qb, forced_q)


if __name__ == "__main__":
    unittest.main()
