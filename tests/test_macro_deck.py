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


class SecondPattern(unittest.TestCase):

    def setUp(self):
        self.accesses = macro_deck.random_accesses()

    def test_values_distinct(self):
        written = [data for kind, _, data in self.accesses if kind == "write"]
        self.assertEqual(len(written), 24)
        self.assertEqual(len(set(written)), 24)
        first = {word: data for kind, word, data in self.accesses[:17] if kind == "write"}
        self.assertEqual(sorted(first), list(range(16)))

    def test_order_fixed_by_seed(self):
        reads = [word for kind, word, _ in self.accesses if kind == "read"]
        self.assertEqual(reads[:6], [8, 6, 15, 12, 14, 0])
        self.assertEqual(sorted(reads[:16]), list(range(16)))
        self.assertEqual(sorted(reads[16:]), list(range(16)))
        self.assertNotEqual(reads[:16], list(range(16)))
        self.assertEqual(macro_deck.random_accesses(), self.accesses)
        self.assertNotEqual(macro_deck.random_accesses(macro_deck.SEED + 1), self.accesses)

    def test_half_rewritten(self):
        writes = [word for kind, word, _ in self.accesses if kind == "write"]
        self.assertEqual(len(set(writes[16:])), 8)

    def test_written_before_read(self):
        written = set()
        for kind, word, _ in self.accesses:
            if kind == "write":
                written.add(word)
            elif kind == "read":
                self.assertIn(word, written)

    def test_aliased_words_read_wrong(self):
        self.assertEqual(replay(self.accesses, lambda word: word), 0)
        self.assertGreater(replay(self.accesses, lambda word: word & 0x7), 0)
        self.assertGreater(replay(self.accesses, lambda word: word | 0x1), 0)

    def test_decks_judge_every_read(self):
        for name in ("pattern2_fast", "pattern2_lp"):
            text = pathlib.Path(ROOT, "benches", f"{name}.sp").read_text()
            self.assertEqual(len(re.findall(r"^meas tran r\d+b\d+ find", text, re.M)), 32 * 16)
            self.assertIn('echo "bit_errors = $&errors"', text)
            self.assertIn(".option klu reltol=1e-3 rshunt=1e12 itl4=200", text)


class PowerUp(unittest.TestCase):

    def setUp(self):
        self.text = macro_deck.powerup_deck("powerup", "power-up")

    def source(self, name):
        return next(line for line in self.text.splitlines() if line.startswith(f"V{name} "))

    def test_clock_during_the_ramp(self):
        # CK low stays at 0 through the ramp; CK high rises with the supply
        self.assertEqual(pwl_times(self.source("fast_low_ck"))[:2], [0.0, 4e-9])
        self.assertIn("pwl(0n 0 0.2n {vdd} 2n {vdd}", self.source("fast_high_ck"))
        self.assertIn("pwl(0 0 0.2n {vdd})", self.source("fast_high_supply"))
        self.assertIn("pwl(0n 0 0.2n {vdd})", self.source("fast_low_csn"))

    def test_low_power_ramp(self):
        self.assertIn("pwl(0 0 0.2n {vdd_lp})", self.source("lp_low_supply"))
        self.assertIn("pwl(0n 0 0.2n {vdd_lp} 2n {vdd_lp}", self.source("lp_high_ck"))
        self.assertEqual(self.source("lp_high_spd"), "Vlp_high_spd lp_high_spd_pin 0 pwl(0n 0)")
        self.assertIn("pwl(0n 0 0.2n {vdd})", self.source("fast_high_spd"))

    def test_samples_after_each_edge(self):
        for macro in ("fast_low", "fast_high", "lp_low", "lp_high"):
            for edge, at in (("rise", "6.5n"), ("fall", "11.5n")):
                found = re.findall(rf"^meas tran {macro}_{edge}_\d+ find v\((\S+)\) at={at}$", self.text, re.M)
                self.assertEqual(len(found), 21)
                self.assertIn(f"x{macro}.le_l", found)
                self.assertIn(f"{macro}_dout15", found)

    def test_count_is_outside_both_bands(self):
        self.assertIn("let lp_low_rise = lp_low_rise + (lp_low_rise_0 gt 0.1*lp_low_rise_supply)"
                      "*(lp_low_rise_0 lt 0.9*lp_low_rise_supply)", self.text)
        self.assertIn("let not_at_rail = not_at_rail + lp_high_not_at_rail", self.text)
        self.assertIn('echo "not_at_rail = $&not_at_rail"', self.text)

    def test_committed_deck_is_current(self):
        self.assertEqual(pathlib.Path(ROOT, "benches", "powerup.sp").read_text(),
                         macro_deck.powerup_deck("powerup", "power-up in both modes with CK low and high, one deselected cycle"))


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


class StandbyCells(unittest.TestCase):

    def setUp(self):
        self.text = pathlib.Path(ROOT, "benches", "standby.sp").read_text()

    def test_bank_counts_array_and_replica(self):
        self.assertEqual(sum(macro_deck.HELD_CELLS.values()), 272)

    def test_each_kind_weighted_by_its_count(self):
        line = next(line for line in self.text.splitlines() if line.startswith("let cells_ua"))
        currents = {"one_amps": 1e-9, "zero_amps": 2e-9, "replica_amps": 5e-9}
        expression = line.split("=", 1)[1]
        for name, value in currents.items():
            expression = expression.replace(name, repr(value))
        self.assertAlmostEqual(eval(expression), (128 * 1 + 128 * 2 + 16 * 5) * 1e-3, places=9)

    def test_cells_written_to_opposite_states(self):
        self.assertIn("Xcell_one cell_one one_low cell_wl cell_one 0 bitcell", self.text)
        self.assertIn("Xcell_zero zero_low cell_zero cell_wl cell_zero 0 bitcell", self.text)

    def test_cells_averaged_over_the_leakage_window(self):
        window = re.search(r"integ i\(varray\) (from=\S+ to=\S+)", self.text).group(1)
        length = re.search(r"let array_amps = array_charge/(\S+)", self.text).group(1)
        for cell in macro_deck.HELD_CELLS:
            self.assertIn(f"meas tran {cell}_charge integ i(vcell_{cell}) {window}", self.text)
            self.assertIn(f"let {cell}_amps = {cell}_charge/{length}", self.text)

    def test_only_the_standby_deck_holds_cells(self):
        self.assertNotIn("cell_one", pathlib.Path(ROOT, "benches", "active.sp").read_text())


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
