# ============================================================================
# test_bitline_load.py  tests of the extracted bitline wiring sum
# ============================================================================

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "bitline_load.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import bitline_load  # noqa: E402


def run(netlist, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "-o", str(output)],
                          capture_output=True, text=True)


class Wiring(unittest.TestCase):

    def test_known_sum_of_bl(self):
        text = (CASES / "extracted_column_small.spice").read_text()
        self.assertAlmostEqual(bitline_load.wiring(text, "BL") * 1e15, 7.5, places=6)

    def test_blb_differs_from_bl(self):
        text = (CASES / "extracted_column_small.spice").read_text()
        self.assertAlmostEqual(bitline_load.wiring(text, "BLB") * 1e15, 9.0, places=6)

    def test_unit_suffixes(self):
        self.assertAlmostEqual(bitline_load.value("2p"), 2e-12)
        self.assertAlmostEqual(bitline_load.value("3.5e-15"), 3.5e-15)

    def test_net_with_no_capacitor_fails(self):
        with self.assertRaises(ValueError):
            bitline_load.wiring("Cw0 A B 1f\n", "BL")


class Command(unittest.TestCase):

    def test_writes_the_parameter(self):
        with tempfile.TemporaryDirectory() as folder:
            output = pathlib.Path(folder, "load.sp")
            done = run(CASES / "extracted_column_small.spice", output)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn(".param bitline_wire = 7.50f", output.read_text())

    def test_garbled_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = pathlib.Path(folder, "load.sp")
            done = run(CASES / "extracted_column_garbled.spice", output)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(output.exists())

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run(pathlib.Path(folder, "absent.spice"), pathlib.Path(folder, "load.sp"))
            self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
