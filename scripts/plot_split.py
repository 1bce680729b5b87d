#!/usr/bin/env python3
# ============================================================================
# plot_split.py  bitline split and offset against corner, both modes
# ============================================================================
"""Reads the sense_fast and sense_lp runs of a signoff run folder and plots
the least split at sense enable and the largest offset per corner."""
import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss", "ff", "sf", "fs")
BENCHES = (("sense_fast", "fast mode, 1.08 V"), ("sense_lp", "low-power mode, 0.95 V"))


# ---------------------------------------------------------------- reading
def figure(path, name):
    try:
        text = open(path).read()
    except OSError as error:
        sys.exit(f"{path}: {error.strerror}")
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if not found:
        sys.exit(f"{path}: no {name}")
    return float(found[-1])


def runs(folder, bench):
    """(corner, sample, split_mv, offset_mv) of every run of one bench."""
    root = os.path.join(folder, "spec", bench)
    if not os.path.isdir(root):
        sys.exit(f"no runs of {bench} in {folder}")
    result = []
    for run in sorted(os.listdir(root)):
        match = re.match(r"(\w\w)_.*sample_(\d+)$", run)
        if not match:
            continue
        path = os.path.join(root, run)
        result.append((match.group(1), int(match.group(2)),
                       figure(os.path.join(path, "run.log"), "split_mv"),
                       figure(os.path.join(path, "post.log"), "offset_mv")))
    if not result:
        sys.exit(f"no sampled runs of {bench} in {root}")
    return result


# ---------------------------------------------------------------- plot
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="a signoff run's folder, e.g. build/signoff/wramlet")
    parser.add_argument("-o", "--output", default="doc/split.png")
    args = parser.parse_args()

    figure_, axes = plt.subplots(1, 2, figsize=(7.0, 3.2))
    top = 0.0
    for axis, (bench, label) in zip(axes, BENCHES):
        data = runs(args.folder, bench)
        top = max([top] + [split for _, _, split, _ in data])
        for sample, marker in ((1, "o"), (2, "s")):
            points = [(CORNERS.index(c), split, offset) for c, s, split, offset in data if s == sample]
            if not points:
                continue
            x = [p[0] for p in points]
            axis.plot(x, [p[1] for p in points], marker, color="C0", label=f"least split, sample {sample}")
            axis.plot(x, [1.5 * p[2] for p in points], marker, color="C3", mfc="none",
                      label=f"1.5 x largest offset, sample {sample}")
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_title(label)
        axis.grid(alpha=0.3)
    for axis in axes:
        axis.set_ylim(0, 1.1 * top)
    axes[0].set_ylabel("mV")
    axes[1].legend(fontsize=7, loc="center")
    figure_.tight_layout()
    figure_.savefig(args.output, dpi=110)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
