#!/usr/bin/env python3
# ============================================================================
# plot_read.py  read waveform of the access bench at ss
# ============================================================================
"""Plots CK, WL, RBL, DONE, SAE and DOUT of the access bench's last read from
the read_wave.dat that the bench writes in its run folder."""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TRACES = (("v(ck)", "CK"), ("v(xdut.xcore.wl15)", "WL15"), ("v(xdut.xcore.rbl)", "RBL"),
          ("v(xdut.done)", "DONE"), ("v(xdut.xcore.xcol0.xsa_sae)", "SAE (column 0)"),
          ("v(dout0)", "DOUT0"))
WINDOW_NS = (63.5, 67.5)


def read_waves(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != len(header):
        sys.exit(f"{path}: {data.shape} values under {len(header)} names")
    missing = [name for name, _ in TRACES if name not in header]
    if missing:
        sys.exit(f"{path}: no {' '.join(missing)}")
    return {name: data[:, index] for index, name in enumerate(header)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waves", help="read_wave.dat of an access run at ss")
    parser.add_argument("--title", default="read of word 15 at ss, 1.08 V, 0 C, extracted column")
    parser.add_argument("-o", "--output", default="doc/read_ss.png")
    args = parser.parse_args()

    waves = read_waves(args.waves)
    time = waves["time"] * 1e9
    shown = (time >= WINDOW_NS[0]) & (time <= WINDOW_NS[1])
    if shown.sum() < 10:
        sys.exit(f"{args.waves}: too few points in {WINDOW_NS} ns")

    figure, axis = plt.subplots(figsize=(7.0, 3.4))
    for name, label in TRACES:
        axis.plot(time[shown], waves[name][shown], lw=1.2, label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(args.title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(args.output, dpi=110)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
