#!/usr/bin/env python3
# ============================================================================
# march.py  March C- on the timed model in Icarus
# ============================================================================
"""Compile and run tb/march_tb.sv on the timed model and print its failure counts.

    python3 scripts/march.py [--out FOLDER] [--early]

Exits non-zero when Icarus fails or a count is missing.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ("fast_failures", "lp_failures")


def counts(text):
    """{figure: count} of the bench's lines; a missing or garbled line raises ValueError."""
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(lines) != 1 or not re.fullmatch(r"\d+", lines[0]):
            raise ValueError(f"no single line '{name} = count' in the bench output")
        found[name] = int(lines[0])
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/march"))
    parser.add_argument("--early", action="store_true", help="sample DOUT 0.1 ns before the access time")
    options = parser.parse_args(arguments)
    folder = pathlib.Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "march_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), "-s", "march_tb",
                            str(ROOT / "tb" / "march_tb.sv"), str(ROOT / "rtl" / "wramlet_model.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        print(f"march: iverilog failed\n{build.stdout}{build.stderr}", file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", str(image)] + (["+early"] if options.early else []), capture_output=True, text=True)
    (folder / "march.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        print(f"march: vvp failed\n{run.stdout}{run.stderr}", file=sys.stderr)
        return 1
    try:
        found = counts(run.stdout)
    except ValueError as problem:
        print(f"march: {problem}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
