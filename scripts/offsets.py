#!/usr/bin/env python3
# ============================================================================
# offsets.py  sense amp offsets from the sweep's decisions
# ============================================================================
"""Turn the offset sweep's decisions into input-referred offsets.

The decision file is the one the sweep writes with wrdata: a header of
vector names, then one row a level with the input BL less BLB (so_diff),
the supply (so_supply) and Q less QB of every amp (so_d_NNN), in volts.
An amp's offset is the input at which its decision turns from BLB to BL,
taken midway between the two levels around it, and positive when BL must
be above BLB.  A split file holds one bitline split a line in volts, bare
or as "name = value".
"""

import argparse
import math
import os
import sys


class SweepError(Exception):
    pass


# ---------------------------------------------------------------- reading
def read_decisions(path):
    """Return (levels, supply, {amp: decisions}) sorted by level."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SweepError("%s is empty" % path)
    header = lines[0]
    for name in ("so_diff", "so_supply"):
        if name not in header:
            raise SweepError("%s has no %s column" % (path, name))
    amps = [name for name in header if name.startswith("so_d_")]
    if not amps:
        raise SweepError("%s has no amp columns" % path)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SweepError("%s line %d has %d fields, not %d" % (path, number, len(fields), len(header)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError("%s line %d is not numeric" % (path, number))
        if not all(math.isfinite(value) for value in values):
            raise SweepError("%s line %d holds a non-finite value" % (path, number))
        rows.append(dict(zip(header, values)))
    if len(rows) < 2:
        raise SweepError("%s holds fewer than two levels" % path)
    rows.sort(key=lambda row: row["so_diff"])
    levels = [row["so_diff"] for row in rows]
    for lower, upper in zip(levels, levels[1:]):
        if upper <= lower:
            raise SweepError("%s repeats the level %g V" % (path, lower))
    supply = min(row["so_supply"] for row in rows)
    if supply <= 0:
        raise SweepError("%s has no supply" % path)
    decisions = {amp: [row[amp] for row in rows] for amp in amps}
    return levels, supply, decisions


def read_splits(path):
    splits = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text[0] in "#*":
                continue
            if "=" in text:
                text = text.split("=", 1)[1].strip()
            try:
                value = float(text)
            except ValueError:
                raise SweepError("%s line %d is not a split" % (path, number))
            if not math.isfinite(value):
                raise SweepError("%s line %d is not finite" % (path, number))
            splits.append(value)
    if not splits:
        raise SweepError("%s holds no split" % path)
    return splits


# ---------------------------------------------------------------- offsets
def amp_offset(levels, differences, supply):
    """Return (offset in volts, monotonic, unresolved reads) of one amp."""
    reads_high = [difference > 0 for difference in differences]
    lows = reads_high.count(False)
    if lows == 0 or lows == len(levels):
        raise SweepError("never switched within %g to %g mV" % (levels[0] * 1e3, levels[-1] * 1e3))
    # Counting the low reads places a non-monotonic amp at its median.
    offset = 0.5 * (levels[lows - 1] + levels[lows])
    monotonic = reads_high == [False] * lows + [True] * (len(levels) - lows)
    unresolved = sum(1 for difference in differences if abs(difference) < 0.5 * supply)
    return offset, monotonic, unresolved


def sweep_offsets(path):
    levels, supply, decisions = read_decisions(path)
    offsets, erratic, unresolved = {}, [], 0
    for amp, differences in decisions.items():
        try:
            offset, monotonic, pending = amp_offset(levels, differences, supply)
        except SweepError as error:
            raise SweepError("%s %s" % (amp, error))
        offsets[amp] = offset
        if not monotonic:
            erratic.append(amp)
        unresolved += pending
    return offsets, erratic, unresolved


def largest(offsets):
    amp = max(offsets, key=lambda name: abs(offsets[name]))
    return amp, abs(offsets[amp])


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sense_decisions.txt")
    parser.add_argument("decisions", nargs="?", default=default)
    parser.add_argument("--splits", help="bitline splits in volts, one a line")
    arguments = parser.parse_args(argv)
    try:
        splits = read_splits(arguments.splits) if arguments.splits else None
        offsets, erratic, unresolved = sweep_offsets(arguments.decisions)
        worst_amp, worst = largest(offsets)
        if worst <= 0:
            raise SweepError("every offset is zero, so the sweep cannot have run")
        values = list(offsets.values())
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1))
        print("offset_mv = %.4g" % (worst * 1e3))
        print("offset_mean_mv = %.4g" % (mean * 1e3))
        print("offset_sigma_mv = %.4g" % (sigma * 1e3))
        print("offset_amps = %d" % len(values))
        print("largest offset %+.4g mV on %s" % (offsets[worst_amp] * 1e3, worst_amp), file=sys.stderr)
        if erratic:
            print("non-monotonic decisions on %s" % " ".join(erratic), file=sys.stderr)
        if unresolved:
            # The sign still counts, which moves an offset by one level at most.
            print("%d reads below half swing at the strobe" % unresolved, file=sys.stderr)
        if splits:
            print("split_min_mv = %.4g" % (min(splits) * 1e3))
            print("ratio = %.4g" % (min(splits) / worst))
    except (OSError, SweepError) as error:
        print("offsets.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
