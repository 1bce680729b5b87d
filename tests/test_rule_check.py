# ============================================================================
# test_rule_check.py  tests of the LU.b and wide-metal measurement
# ============================================================================
import os
import re
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "rule_check.py")
GENERATOR = os.path.join(HERE, "cases", "make_rule_cases.py")
FOLDER = tempfile.TemporaryDirectory()
CASES = FOLDER.name


def python_exe():
    python = os.environ.get("PYTHON_EXE")
    if not python or not os.access(python, os.X_OK):
        raise AssertionError(f"PYTHON_EXE ({python!r}) must name a Python with the klayout module")
    return python


def setUpModule():
    subprocess.run([python_exe(), GENERATOR, CASES], check=True, capture_output=True, text=True)


def tearDownModule():
    FOLDER.cleanup()


def check(*arguments, pdk_root=None):
    """Exit status and output of rule_check.py, run by $PYTHON_EXE."""
    command = [python_exe(), SCRIPT, *arguments]
    if pdk_root:
        command += ["--pdk-root", pdk_root]
    finished = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    return finished.returncode, finished.stdout + finished.stderr


def counts(output):
    latchup = re.search(r"^LU\.b\s+(\d+) violations$", output, re.M)
    metal = re.search(r"^wide-metal spacing\s+(\d+) violations$", output, re.M)
    return int(latchup.group(1)), int(metal.group(1))


# ---------------------------------------------------------------- rule cases
class Cases(unittest.TestCase):

    # file, LU.b violations, wide-metal violations, rule named in the report
    TABLE = [
        ("lub_19um.gds",          0, 0, None),
        ("lub_21um.gds",          1, 0, "LU.b"),
        ("lub_no_contact.gds",    1, 0, "LU.b"),
        ("lub_in_nwell.gds",      0, 0, None),
        ("m1_space_0p21.gds",     0, 1, "M1.e"),
        ("m1_space_0p23.gds",     0, 0, None),
        ("m1_short_run.gds",      0, 0, None),
        ("m1_narrow.gds",         0, 0, None),
        ("m2_space_0p23.gds",     0, 1, "M2.e"),
        ("m2_space_0p25.gds",     0, 0, None),
        ("m2_both_wide_0p23.gds", 0, 1, "M2.e"),
        ("m3_wide_0p59.gds",      0, 1, "M3.f"),
        ("m3_wide_0p61.gds",      0, 0, None),
        ("tm2_space_4p9.gds",     0, 1, "TM2.bR"),
        ("tm2_space_5p1.gds",     0, 0, None),
    ]

    def test_each_case(self):
        for name, latchup, metal, rule in self.TABLE:
            with self.subTest(case=name):
                status, output = check(os.path.join(CASES, name))
                self.assertEqual(counts(output), (latchup, metal), output)
                if rule:
                    self.assertEqual(status, 1, output)
                    self.assertRegex(output, rf"(?m)^{re.escape(rule)} ")
                    self.assertIn("RULE CHECK FAIL", output)
                else:
                    self.assertEqual(status, 0, output)
                    self.assertIn("RULE CHECK PASS", output)

    def test_latchup_reports_the_far_part(self):
        # The tie starts at x = 21 um, so only x < 1 um of the strip is out of reach.
        _, output = check(os.path.join(CASES, "lub_21um.gds"))
        self.assertIn("at (0.000, 0.000) to (1.000, 1.000) um", output)

    def test_spacing_reports_the_gap(self):
        _, output = check(os.path.join(CASES, "m1_space_0p21.gds"))
        self.assertIn("space 0.210 um < 0.22 um", output)
        self.assertIn("at (0.000, 0.500) to (5.000, 0.710) um", output)
        _, output = check(os.path.join(CASES, "m3_wide_0p59.gds"))
        self.assertIn("space 0.590 um < 0.6 um", output)


# ---------------------------------------------------------------- broken inputs
class Broken(unittest.TestCase):

    def assert_error(self, status, output):
        self.assertEqual(status, 2, output)
        self.assertIn("RULE CHECK ERROR", output)
        self.assertNotIn("PASS", output)
        self.assertNotRegex(output, r"(?m)^LU\.b\s+0 violations")

    def test_missing_file(self):
        self.assert_error(*check(os.path.join(CASES, "no_such_layout.gds")))

    def test_garbled_file(self):
        self.assert_error(*check(os.path.join(CASES, "garbled.gds")))

    def test_empty_file(self):
        self.assert_error(*check(os.path.join(CASES, "empty.gds")))

    def test_top_cell(self):
        self.assert_error(*check(os.path.join(CASES, "two_tops.gds")))
        self.assert_error(*check(os.path.join(CASES, "two_tops.gds"), "--top", "COLUMN"))
        status, output = check(os.path.join(CASES, "two_tops.gds"), "--top", "TOP")
        self.assertEqual(status, 0, output)

    def test_wrong_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            kit = os.path.join(folder, "nokit")
            os.mkdir(kit)
            self.assert_error(*check(os.path.join(CASES, "m1_space_0p23.gds"), pdk_root=kit))


if __name__ == "__main__":
    unittest.main()
