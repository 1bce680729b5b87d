#!/usr/bin/env python3
# ============================================================================
# snm.py  static noise margin from butterfly curves
# ============================================================================
import os
import sys

import numpy as np

# Each pair is written by wrdata with a single scale and vector names. In the
# first file q is forced and swept upwards, in the second qb is.
PAIRS = (
    ("read_mv", "snm_read_q.dat", "snm_read_qb.dat"),
    ("hold_mv", "snm_hold_q.dat", "snm_hold_qb.dat"),
)
Q_COLUMN = "v(x1.q)"
QB_COLUMN = "v(x1.qb)"
MIN_POINTS = 20
GRID_POINTS = 4001


class CurveError(Exception):
    pass


# ---------------------------------------------------------------- reading
def read_curve(path):
    """Return (q, qb) arrays of one wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}")
    if not lines:
        raise CurveError(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    if Q_COLUMN not in header or QB_COLUMN not in header:
        raise CurveError(f"{path}: no {Q_COLUMN} and {QB_COLUMN} columns")
    q_index = header.index(Q_COLUMN)
    qb_index = header.index(QB_COLUMN)

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CurveError(f"{path}: line {number} has {len(fields)} columns, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CurveError(f"{path}: line {number} holds a value that is not a number")
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: fewer than {MIN_POINTS} rows")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise CurveError(f"{path}: a value is not finite")
    return rows[:, q_index], rows[:, qb_index]


# ---------------------------------------------------------------- margin
def lobe_squares(forced_q, forced_qb):
    """Sides of the largest squares in the two lobes, in volts.

    Both curves are taken in the (q, qb) plane and rotated by 45 degrees.
    Along a line q - qb = c, the distance between the curves in q + qb is
    twice the side of the square whose diagonal joins them.
    """
    q_a, qb_a = forced_q
    q_b, qb_b = forced_qb

    # The forced node must rise along its own sweep, so c is monotonic.
    if not np.all(np.diff(q_a) > 0):
        raise CurveError("q is not swept upwards in the forced-q curve")
    if not np.all(np.diff(qb_b) > 0):
        raise CurveError("qb is not swept upwards in the forced-qb curve")

    c_a, d_a = q_a - qb_a, q_a + qb_a
    c_b, d_b = q_b - qb_b, q_b + qb_b
    if not np.all(np.diff(c_a) > 0) or not np.all(np.diff(c_b) < 0):
        raise CurveError("a transfer curve is not monotonic")
    c_b, d_b = c_b[::-1], d_b[::-1]

    low = max(c_a[0], c_b[0])
    high = min(c_a[-1], c_b[-1])
    if high <= low:
        raise CurveError("the curves do not overlap")
    grid = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(grid, c_a, d_a) - np.interp(grid, c_b, d_b)

    # The metastable point is where the gap turns from positive to negative.
    turns = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if turns.size == 0:
        return 0.0, 0.0
    middle = turns[np.argmin(np.abs(grid[turns]))] + 1
    upper_left = max(0.0, gap[:middle].max() / 2)
    lower_right = max(0.0, -gap[middle:].min() / 2)
    return upper_left, lower_right


def margin_mv(directory, forced_q_name, forced_qb_name):
    forced_q = read_curve(os.path.join(directory, forced_q_name))
    forced_qb = read_curve(os.path.join(directory, forced_qb_name))
    return 1000 * min(lobe_squares(forced_q, forced_qb))


# ---------------------------------------------------------------- main
def main(argv):
    if len(argv) > 1:
        directory = argv[1]
    else:
        directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("snm.py: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2

    try:
        figures = [(name, margin_mv(directory, q_name, qb_name))
                   for name, q_name, qb_name in PAIRS]
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
