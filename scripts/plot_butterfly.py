#!/usr/bin/env python3
# ============================================================================
# plot_butterfly.py  butterfly curves of the bitcell at 0.95 V
# ============================================================================
"""Runs cell_snm at tt and fs (first mismatch sample) through signoff sim and
plots the read and hold butterflies to doc/butterfly.png."""
import argparse
import os
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from snm import read_curve  # noqa: E402

CORNERS = ("tt", "fs")
SUPPLY = 0.95


# ---------------------------------------------------------------- runs
def run_benches(out):
    command = ["signoff", "sim", "signoff/wramlet.toml", "cell_snm", "--corner", ",".join(CORNERS),
               "--samples", "2", "--out", out, "-j", "2"]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.exit(f"signoff sim failed: {result.stderr.strip()}")


def run_folder(out, corner):
    folder = os.path.join(out, "spec", "cell_snm", f"{corner}_vdd_lp_{SUPPLY}_sample_1")
    if not os.path.isdir(folder):
        sys.exit(f"no run folder {folder}")
    return folder


# ---------------------------------------------------------------- plot
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--output", default="doc/butterfly.png")
    parser.add_argument("--out", default="build/runs/plot_butterfly")
    args = parser.parse_args()

    run_benches(args.out)

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.4), sharey=True)
    for axis, mode in zip(axes, ("hold", "read")):
        for corner, style in zip(CORNERS, ("-", "--")):
            folder = run_folder(args.out, corner)
            q_forced = read_curve(os.path.join(folder, f"snm_{mode}_q.dat"))
            qb_forced = read_curve(os.path.join(folder, f"snm_{mode}_qb.dat"))
            line, = axis.plot(q_forced[0], q_forced[1], style, lw=1.2, label=corner)
            axis.plot(qb_forced[0], qb_forced[1], style, lw=1.2, color=line.get_color())
        axis.set_title(f"{mode}, {SUPPLY} V, first mismatch sample")
        axis.set_xlabel("Q (V)")
        axis.set_xlim(-0.03, SUPPLY + 0.03)
        axis.set_ylim(-0.03, SUPPLY + 0.03)
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    axes[0].set_ylabel("QB (V)")
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
