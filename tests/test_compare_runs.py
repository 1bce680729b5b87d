# ============================================================================
# test_compare_runs.py  tests of the run comparison
# ============================================================================
import io
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import compare_runs  # noqa: E402


def write_raw(path, vectors):
    """A binary raw file in ngspice's layout, time first."""
    names = list(vectors)
    points = len(vectors["time"])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as raw:
        raw.write(("\n".join(header) + "\nBinary:\n").encode())
        raw.write(np.column_stack([vectors[name] for name in names]).astype(np.float64).tobytes())


def pulse(time, rise, fall):
    """A 1 V pulse with 100 ps edges, crossing 0.5 V at rise and fall."""
    return np.clip((time - rise) / 100e-12 + 0.5, 0, 1) - np.clip((time - fall) / 100e-12 + 0.5, 0, 1)


class Compare(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.time = np.linspace(0, 10e-9, 10001)

    def tearDown(self):
        self.folder.cleanup()

    def run_pair(self, run, reference, *options):
        paths = []
        for name, vectors in (("run.raw", run), ("reference.raw", reference)):
            path = os.path.join(self.folder.name, name)
            write_raw(path, {"time": self.time, **vectors})
            paths.append(path)
        out = io.StringIO()
        with redirect_stdout(out), redirect_stderr(io.StringIO()):
            status = compare_runs.main(paths + ["--supply", "1.0", *options])
        figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
        return status, figures

    def test_known_shift(self):
        status, figures = self.run_pair({"v(a)": pulse(self.time, 2e-9, 5e-9)},
                                        {"v(a)": pulse(self.time, 2.004e-9, 5e-9)})
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(figures["largest_shift_ps"]), 4.0, delta=0.1)

    def test_worst_vector_in_both_orders(self):
        early = {"v(a)": pulse(self.time, 2.003e-9, 5e-9), "v(b)": pulse(self.time, 3.007e-9, 6e-9)}
        late = {"v(b)": pulse(self.time, 3.007e-9, 6e-9), "v(a)": pulse(self.time, 2.003e-9, 5e-9)}
        still = {"v(a)": pulse(self.time, 2e-9, 5e-9), "v(b)": pulse(self.time, 3e-9, 6e-9)}
        for run in (early, late):
            _, figures = self.run_pair(run, still)
            self.assertAlmostEqual(float(figures["largest_shift_ps"]), 7.0, delta=0.1)

    def test_extra_edge_fails(self):
        flipped = pulse(self.time, 2e-9, 5e-9) + pulse(self.time, 7e-9, 8e-9)
        status, figures = self.run_pair({"v(a)": flipped}, {"v(a)": pulse(self.time, 2e-9, 5e-9)})
        self.assertEqual(status, 1)
        self.assertEqual(figures["vectors_differing"], "1")

    def test_power_up_state_left_out(self):
        # One run powers the cell up high, the other low; both are written 0
        # at 4 ns and 1 at 7 ns.
        powered_high = pulse(self.time, -1e-9, 4e-9) + pulse(self.time, 7e-9, 20e-9)
        powered_low = pulse(self.time, 7e-9, 20e-9)
        status, _ = self.run_pair({"v(q)": powered_high}, {"v(q)": powered_low})
        self.assertEqual(status, 1)
        status, figures = self.run_pair({"v(q)": powered_high}, {"v(q)": powered_low}, "--after", "5n")
        self.assertEqual(status, 0)
        self.assertEqual(figures["vectors_differing"], "0")

    def test_missing_file_fails(self):
        done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "compare_runs.py"),
                               os.path.join(CASES, "absent.raw"), os.path.join(CASES, "absent.raw"),
                               "--supply", "1.0"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)

    def test_garbled_file_fails(self):
        garbled = os.path.join(CASES, "raw_garbled.raw")
        with redirect_stderr(io.StringIO()):
            self.assertEqual(compare_runs.main([garbled, garbled, "--supply", "1.0"]), 2)


if __name__ == "__main__":
    unittest.main()
