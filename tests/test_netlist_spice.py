# ============================================================================
# test_netlist_spice.py  tests of the JSON to SPICE netlist converter
# ============================================================================

import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "netlist_spice.py")
CASES = os.path.join(ROOT, "tests", "cases")
SMALL = os.path.join(CASES, "netlist_small.json")
CELLS = os.path.join(CASES, "netlist_cells.spice")

EXPECTED = [
    ".subckt small CK IN0 IN1 OUT OB VDD VSS",
    "Xg1 n7 IN0 IN1 VDD VSS cell_nand2",
    "Xinverter inverted n7 VDD VSS cell_inv",
    "Xstate_0_flop OUT state_0_flop_Q_N_open CK inverted VDD VSS cell_flop",
    "Xg2 g2_Q_open OB CK n9 VDD VSS cell_flop",
    "Xg3 n9 VDD VSS cell_tiehi",
    ".ends small",
]


def run(json_path, cells=CELLS, extra=()):
    with tempfile.TemporaryDirectory() as folder:
        output = os.path.join(folder, "out.spice")
        result = subprocess.run(
            [sys.executable, SCRIPT, json_path, "--cells", cells, "-o", output, *extra],
            capture_output=True, text=True)
        text = open(output).read() if os.path.exists(output) else None
    return result, text


def variant(test, change):
    """Write a modified copy of the small case and return its path."""
    with open(SMALL) as handle:
        design = json.load(handle)
    change(design["modules"]["small"])
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    path = os.path.join(folder.name, "variant.json")
    with open(path, "w") as handle:
        json.dump(design, handle)
    return path


class KnownNetlist(unittest.TestCase):

    def test_exact_lines(self):
        result, text = run(SMALL)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(text.splitlines(), EXPECTED)

    def test_pins_follow_spice_order(self):
        # JSON lists the flop's pins D CLK Q, the subcircuit Q Q_N CLK D
        result, text = run(SMALL)
        flop = [line for line in text.splitlines() if line.startswith("Xstate_0_flop")][0]
        self.assertEqual(flop.split()[1:5], ["OUT", "state_0_flop_Q_N_open", "CK", "inverted"])

    def test_title_banner(self):
        result, text = run(SMALL, extra=("--title", "small.spice  test netlist"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(text.splitlines()[1], "* small.spice  test netlist")
        self.assertEqual(text.splitlines()[4:], EXPECTED)


class BadInput(unittest.TestCase):

    def assert_fails(self, json_path, cells=CELLS, message=""):
        result, text = run(json_path, cells)
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(text)
        self.assertIn(message, result.stderr)

    def test_missing_json(self):
        self.assert_fails(os.path.join(CASES, "no_such_netlist.json"))

    def test_garbled_json(self):
        def change(module):
            pass
        path = variant(self, change)
        with open(path, "w") as handle:
            handle.write('{"modules": {"small": {"ports": ')
        self.assert_fails(path)

    def test_missing_cell_library(self):
        self.assert_fails(SMALL, os.path.join(CASES, "no_such_cells.spice"))

    def test_unknown_cell(self):
        def change(module):
            module["cells"]["inverter"]["type"] = "cell_buf"
        self.assert_fails(variant(self, change), message="cell_buf")

    def test_constant_on_pin(self):
        def change(module):
            module["cells"]["inverter"]["connections"]["A"] = ["1"]
        self.assert_fails(variant(self, change), message="constant")

    def test_open_input(self):
        def change(module):
            del module["cells"]["inverter"]["connections"]["A"]
        self.assert_fails(variant(self, change), message="input pin A")

    def test_pin_not_in_subcircuit(self):
        def change(module):
            module["cells"]["inverter"]["connections"]["EN"] = [2]
        self.assert_fails(variant(self, change), message="EN")

    def test_shorted_ports(self):
        def change(module):
            module["ports"]["OB"]["bits"] = [5]
        self.assert_fails(variant(self, change), message="one net")


if __name__ == "__main__":
    unittest.main()
