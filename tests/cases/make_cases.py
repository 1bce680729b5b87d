#!/usr/bin/env python3
# ============================================================================
# make_cases.py  writes the butterfly cases for the noise-margin tests
# ============================================================================
import os

SUPPLY = 1.0
STEP = 0.001
HEADER = " v-sweep        v(x1.q)        v(x1.qb)\n"
HERE = os.path.dirname(os.path.abspath(__file__))


def switch(level, threshold):
    return SUPPLY if level < threshold else 0.0


# Ideal switches make the squares exact. With thresholds t1 on q and t2 on qb
# the upper-left lobe is [0, t1] x [t2, 1] and the lower-right [t1, 1] x [0, t2].
def write_pair(folder, mode, t1, t2):
    os.makedirs(folder, exist_ok=True)
    count = round(SUPPLY / STEP)
    forced_q = os.path.join(folder, f"snm_{mode}_q.dat")
    forced_qb = os.path.join(folder, f"snm_{mode}_qb.dat")
    with open(forced_q, "w") as handle:
        handle.write(HEADER)
        for index in range(count + 1):
            q = index * STEP
            handle.write(f" {q:.7e}  {q:.7e}  {switch(q, t1):.7e}\n")
    with open(forced_qb, "w") as handle:
        handle.write(HEADER)
        for index in range(count + 1):
            qb = index * STEP
            handle.write(f" {qb:.7e}  {switch(qb, t2):.7e}  {qb:.7e}\n")


def spoil(path, line_number, text):
    with open(path) as handle:
        lines = handle.readlines()
    lines[line_number] = text
    with open(path, "w") as handle:
        handle.writelines(lines)


# ---------------------------------------------------------------- cases
# lower-right lobe smaller in read, upper-left lobe smaller in hold
write_pair(os.path.join(HERE, "snm_ideal"), "read", 0.6, 0.3)
write_pair(os.path.join(HERE, "snm_ideal"), "hold", 0.4, 0.7)

# hold curves never written
write_pair(os.path.join(HERE, "snm_missing"), "read", 0.5, 0.5)

# a truncated row in the middle of a sweep
garbled = os.path.join(HERE, "snm_garbled")
write_pair(garbled, "read", 0.5, 0.5)
write_pair(garbled, "hold", 0.5, 0.5)
spoil(os.path.join(garbled, "snm_hold_qb.dat"), 400, " 3.99e-01  1.0000\n")

# a failed sweep written as nan
unfinished = os.path.join(HERE, "snm_nan")
write_pair(unfinished, "read", 0.5, 0.5)
write_pair(unfinished, "hold", 0.5, 0.5)
spoil(os.path.join(unfinished, "snm_read_q.dat"), 700,
      " 6.99e-01  nan  nan\n")
