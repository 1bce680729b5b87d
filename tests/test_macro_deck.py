# ============================================================================
# test_macro_deck.py  tests of the whole-macro deck writer
# ============================================================================
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "macro_deck.py")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import macro_deck  # noqa: E402


def replay(accesses, decode):
    """Reads that come back wrong from a memory whose rows are chosen by decode(word)."""
    rows, wrong = {}, 0
    memory = {}
    for kind, word, data in accesses:
        if kind == "write":
            rows[decode(word)] = data
            memory[word] = data
        elif kind == "read":
            wrong += rows.get(decode(word)) != memory.get(word)
    return wrong


class Pattern(unittest.TestCase):

    def test_sixty_four_accesses(self):
        accesses = [access for access in macro_deck.pattern_accesses() if access[0] != "idle"]
        self.assertEqual(len(accesses), 64)
        for word in range(16):
            self.assertEqual(sum(1 for kind, at, _ in accesses if kind == "read" and at == word), 2)
            self.assertEqual(sum(1 for kind, at, _ in accesses if kind == "write" and at == word), 2)

    def test_checkerboard_and_inverse(self):
        self.assertEqual(macro_deck.checkerboard(0), 0xAAAA)
        self.assertEqual(macro_deck.checkerboard(1), 0x5555)
        written = {}
        for kind, word, data in macro_deck.pattern_accesses():
            if kind == "write":
                written.setdefault(word, []).append(data)
        for word, values in written.items():
            self.assertEqual(values[0] ^ values[1], 0xFFFF)

    def test_aliased_words_read_wrong(self):
        # A decoder that ignores A[3] maps words 8 to 15 onto rows 0 to 7.
        aliased = lambda word: word & 0x7
        self.assertEqual(replay(macro_deck.pattern_accesses(), lambda word: word), 0)
        self.assertGreater(replay(macro_deck.pattern_accesses(), aliased), 0)

    def test_plain_checkerboard_would_miss_aliasing(self):
        plain = [("write", word, macro_deck.checkerboard(word)) for word in range(16)]
        plain += [("read", word, 0) for word in range(16)]
        self.assertEqual(replay(plain, lambda word: word & 0x7), 0)


class Judging(unittest.TestCase):

    def test_read_expects_written_levels(self):
        accesses = [("write", 3, 0x0001), ("read", 3, 0)]
        rises = [10e-9, 20e-9]
        measures, terms = macro_deck.judged_reads(accesses, rises, 10e-9, "vdd")
        # bit 0 was written 1, so a low reading is the error
        self.assertIn("(r1b0 lt 0.9*vdd)", terms)
        self.assertIn("(r1b1 gt 0.1*vdd)", terms)
        self.assertTrue(any(line.startswith("meas tran r1b0 find v(dout0) at=29.7n") for line in measures))

    def test_write_after_read_holds_last_read(self):
        accesses = [("write", 1, 0x8000), ("read", 1, 0), ("write", 2, 0x0000)]
        rises = [10e-9, 20e-9, 30e-9]
        _, terms = macro_deck.judged_reads(accesses, rises, 10e-9, "vdd")
        self.assertIn("(l2b15 lt 0.9*vdd)", terms)
        self.assertIn("(h2b0 gt 0.1*vdd)", terms)

    def test_write_before_any_read_counts_a_change(self):
        _, terms = macro_deck.judged_reads([("write", 0, 0xFFFF)], [10e-9], 10e-9, "vdd")
        self.assertIn("(h0b0 - l0b0 gt 0.5*vdd)", terms)


class Schedule(unittest.TestCase):

    def test_pins_change_in_high_phase_and_at_fall(self):
        accesses = [("idle", 0, 0), ("write", 3, 0x0001), ("read", 3, 0)]
        pins, rises = macro_deck.schedule(accesses, 10e-9, 1)
        times = sorted(time for time, _ in pins.steps["a0"])
        for rise in rises[1:]:
            self.assertIn(rise + 2.5e-9, times)
            self.assertIn(rise + 5e-9, times)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text, params):
    """A SPICE value: a number with a scale suffix, or a {expression} of .params."""
    text = text.strip().lower()
    if text.startswith("{"):
        scaled = re.sub(r"(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumk])\b",
                        lambda number: repr(float(number.group(1)) * SCALE[number.group(2)]), text.strip("{}"))
        return eval(scaled, {"__builtins__": {}}, params)
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumk])?", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_params(text):
    """Numeric .param values of a deck; ones that need the corner are left out."""
    params = {}
    for line in text.lower().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                try:
                    params[name] = spice_number(value, params)
                except (ValueError, NameError):
                    pass
    return params


def pwl_times(line, params=None):
    """Times of a PWL source line in seconds."""
    values = re.findall(r"\{[^}]*\}|[^\s{}]+", line[line.lower().index("pwl(") + 4:line.rindex(")")])
    return [spice_number(value, params or {}) for value in values[0::2]]


class PwlTimes(unittest.TestCase):

    def test_committed_decks_have_increasing_times(self):
        decks = sorted(pathlib.Path(ROOT, "benches").glob("*.sp")) + sorted(pathlib.Path(ROOT, "benches").glob("*.inc"))
        sources = 0
        for deck in decks:
            text = deck.read_text().replace("\n+", " ")
            params = deck_params(text)
            for line in text.splitlines():
                if "pwl(" not in line.lower() or line.startswith("*"):
                    continue
                times = pwl_times(line, params)
                sources += 1
                steps = [later - earlier for earlier, later in zip(times, times[1:])]
                self.assertTrue(all(step > 0 for step in steps), f"{deck.name}: {line[:40]}")
        self.assertGreater(sources, 100)

    def test_edges_survive_past_one_microsecond(self):
        pins = macro_deck.Pins()
        pins.set("ck", 3216.5e-9, 1)
        times = pwl_times(pins.source("ck", "vdd"))
        self.assertAlmostEqual(times[-1] - times[-2], macro_deck.EDGE, delta=1e-15)

    def test_reader_catches_a_rounded_edge(self):
        times = pwl_times("v1 a 0 pwl(0n 0 1217n 0 1217n 1)")
        self.assertEqual(len(times), 3)
        self.assertEqual(times[1], times[2])

    def test_reader_takes_params(self):
        params = deck_params(".param t1 = 7n\n.param edge   = 75p\n")
        times = pwl_times("Vcsn a 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0)", params)
        self.assertAlmostEqual(times[2] - times[1], 75e-12, delta=1e-18)

    def test_reader_fails_on_garbled_time(self):
        with self.assertRaises(ValueError):
            pwl_times("v1 a 0 pwl(0n 0 12x7n 1)")


class Command(unittest.TestCase):

    def test_no_folder_fails(self):
        done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "absent")], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
