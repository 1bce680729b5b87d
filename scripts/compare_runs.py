#!/usr/bin/env python3
# ============================================================================
# compare_runs.py  edge times of two transient runs side by side
# ============================================================================
"""Compare a deck's run with a reference run of the same deck.

    python3 scripts/compare_runs.py RUN.raw REFERENCE.raw --supply 1.2 [--after 174n]

Every saved voltage is cut at half the supply. The runs agree on a vector
when it crosses the same number of times in each, and the report gives the
largest shift of a crossing, in picoseconds, for each vector and overall.
Crossings before --after are left out: a cell powers up to either state, so
its first level is not a result until it has been written.
Exit status 1 when a vector crosses a different number of times.
"""

import argparse
import sys

import numpy as np


# ---------------------------------------------------------------- raw files
def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient plot."""
    names, count, points = [], None, None
    with open(path, "rb") as raw:
        while True:
            line = raw.readline()
            if not line:
                raise ValueError(f"{path}: no Binary: section")
            text = line.decode("latin-1").strip()
            if text.startswith("Flags:") and "complex" in text:
                raise ValueError(f"{path}: complex data")
            if text.startswith("No. Variables:"):
                count = int(text.split(":")[1])
            elif text.startswith("No. Points:"):
                points = int(text.split(":")[1])
            elif text.startswith("Variables:"):
                for _ in range(count):
                    names.append(raw.readline().decode("latin-1").split()[1])
            elif text.startswith("Binary:"):
                break
        data = np.frombuffer(raw.read(), dtype=np.float64)
    if not names or points is None or data.size < count * points:
        raise ValueError(f"{path}: truncated")
    data = data[:count * points].reshape(points, count)
    if names[0] != "time":
        raise ValueError(f"{path}: not a transient run")
    return {name: data[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------- crossings
def crossings(time, values, level):
    """Times where values pass level, by linear interpolation."""
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def compare(run, reference, level, after=0.0):
    """Per vector: crossings in each run and the largest shift between them."""
    rows = []
    for name in run:
        if name == "time" or name not in reference:
            continue
        mine = crossings(run["time"], run[name], level)
        theirs = crossings(reference["time"], reference[name], level)
        mine, theirs = mine[mine >= after], theirs[theirs >= after]
        shift = float(np.max(np.abs(mine - theirs))) if len(mine) == len(theirs) and len(mine) else 0.0
        rows.append((name, len(mine), len(theirs), shift))
    if not rows:
        raise ValueError("the runs share no saved vector")
    return rows


def seconds(text):
    """A time in seconds, or in nanoseconds with an n suffix."""
    return float(text[:-1]) * 1e-9 if text.endswith("n") else float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("reference")
    parser.add_argument("--supply", type=float, required=True)
    parser.add_argument("--after", type=seconds, default=0.0)
    args = parser.parse_args(argv)
    try:
        rows = compare(read_raw(args.run), read_raw(args.reference), args.supply / 2, args.after)
    except (OSError, ValueError) as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 2
    differ = [name for name, mine, theirs, _ in rows if mine != theirs]
    for name, mine, theirs, shift in rows:
        print(f"{name:40s} {mine:5d} {theirs:5d} {shift * 1e12:9.2f} ps")
    print(f"largest_shift_ps = {max(shift for *_, shift in rows) * 1e12:.2f}")
    print(f"vectors_differing = {len(differ)}")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
