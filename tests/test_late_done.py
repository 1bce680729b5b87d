# ============================================================================
# test_late_done.py  counts of the late-DONE benches on known waveforms
# ============================================================================
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import macro_deck  # noqa: E402

RISES = [1e-9, 3e-9, 5e-9, 7e-9, 9e-9]


def pwl(name, node, points):
    return f"V{name} {node} 0 pwl(" + " ".join(f"{time * 1e9:g}n {level:g}" for time, level in points) + ")"


def word_source(bit, changes):
    """DOUT bit from 0, stepping at each (time, word) to that word's bit."""
    points, level = [(0.0, 0.0)], 0.0
    for time, word in changes:
        new = float((word >> bit) & 1)
        if new != level:
            points += [(time, level), (time + 0.1e-9, new)]
            level = new
    return pwl(f"dout{bit}", f"dout{bit}", points)


def pulse(start, width, peak):
    return [(start, 0.0), (start + 0.05e-9, peak), (start + width, peak), (start + width + 0.05e-9, 0.0)]


def run(changes, le_points, bits=range(16), extra=()):
    """Counts printed by the measures over four reads of stand-in waveforms.

    ngspice goes on past a failed measure, as signoff does not, so any error
    in the log counts as a failed run and gives None.
    """
    lines = ["late-DONE measures on known waveforms", "Vvdd vdd 0 1",
             *(word_source(bit, changes) for bit in bits), *extra, pwl("le", "latch_enable", [(0.0, 0.0)] + le_points),
             ".tran 10p 10n", ".control", "run", "meas tran supply find v(vdd) at=1n",
             "let half = supply/2", "let band = 0.1*supply"]
    times = [f"{time:g}" for time in RISES]
    lines += macro_deck.late_measures("c", times, "v(latch_enable)")
    lines += ['echo "bad = $&c_bad"', 'echo "runt = $&c_runt"',
              'echo "new = $&cnew0 $&cnew1 $&cnew2 $&cnew3"', ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder, "measures.sp")
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    if "error" in (done.stdout + done.stderr).lower():
        return None
    values = {}
    for line in done.stdout.splitlines():
        for name in ("bad", "runt", "new"):
            if line.startswith(f"{name} = "):
                values[name] = line.split("=", 1)[1].split()
    return values


class Counts(unittest.TestCase):

    def test_good_read_then_absent_then_two_bad(self):
        # new word, no load, half the bits, the other half (neither word twice)
        changes = [(2e-9, 0xFFFF), (6e-9, 0x00FF), (8e-9, 0x0000)]
        le = pulse(1.2e-9, 0.8e-9, 1.0) + pulse(5.2e-9, 0.5e-9, 0.85) + pulse(7.2e-9, 0.2e-9, 1.0)
        values = run(changes, le)
        self.assertEqual(values["bad"], ["2"])
        self.assertEqual(values["runt"], ["2"])
        self.assertEqual(values["new"], ["1", "0", "0", "0"])

    def test_bad_read_first_then_good(self):
        changes = [(2e-9, 0x0F0F), (4e-9, 0xF0F0), (6e-9, 0x0F0F)]
        le = pulse(1.2e-9, 0.2e-9, 1.0) + pulse(3.2e-9, 0.8e-9, 1.0) + pulse(5.2e-9, 0.8e-9, 1.0)
        values = run(changes, le)
        self.assertEqual(values["bad"], ["1"])
        self.assertEqual(values["runt"], ["1"])
        self.assertEqual(values["new"], ["0", "1", "1", "0"])

    def test_bit_between_rails_is_bad(self):
        # every bit but one changes, and that one stays at half supply, so
        # each of the four reads leaves DOUT at neither word
        half_bit = pwl("dout15", "dout15", [(0.0, 0.0), (2e-9, 0.0), (2.1e-9, 0.5)])
        values = run([(2e-9, 0xFFFF)], pulse(1.2e-9, 0.8e-9, 1.0), bits=range(15), extra=[half_bit])
        self.assertEqual(values["bad"], ["4"])
        self.assertEqual(values["new"], ["0", "0", "0", "0"])

    def test_missing_bit_fails(self):
        self.assertIsNone(run([(2e-9, 0xFFFF)], pulse(1.2e-9, 0.8e-9, 1.0), bits=range(15)))


if __name__ == "__main__":
    unittest.main()
