#!/usr/bin/env python3
# ============================================================================
# patterns_page.py  page of the second pattern's runs
# ============================================================================
import argparse
import pathlib
import re
import sys

BENCHES = (("pattern2_fast", "fast, 100 MHz", "vdd"), ("pattern2_lp", "low-power, 20 MHz", "vdd_lp"))
CORNERS = ("tt", "ss", "ff", "sf", "fs")
COMMAND = ("signoff sim signoff/wramlet.toml BENCH --corner CORNER "
           "--out build/runs/patterns_CORNER_BENCH -j 1")

NUMBER = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------- reading runs
def read_run(folder):
    """Bit errors of one run, or None with the reason it failed.

    A stopped transient still runs the .control block, whose echo then prints
    the errors of the measures that did run, so a stop is looked for first.
    """
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return None, "no simulator log"
    stop = re.search(r"timestep too small(?:; time = (" + NUMBER + r"))?", text, re.I)
    if stop:
        where = f" at {float(stop.group(1)) * 1e9:.2f} ns" if stop.group(1) else ""
        node = re.search(r'trouble with node "([^"]+)"', text)
        return None, f"stopped, timestep too small{where}" + (f" ({node.group(1)})" if node else "")
    if re.search(r"simulation\(s\) aborted", text, re.I):
        return None, "stopped, transient aborted"
    if re.search(r"^\s*error|failed!", text, re.I | re.M):
        return None, "a measure failed"
    lines = re.findall(r"^bit_errors = (.*)$", text, re.M)
    if not lines:
        return None, "no bit_errors line"
    if len(lines) > 1 or not re.fullmatch(NUMBER, lines[0].strip()):
        return None, "garbled bit_errors line"
    errors = float(lines[0])
    if errors != int(errors) or errors < 0:
        return None, "garbled bit_errors line"
    return int(errors), None


def run_minutes(folder):
    """Wall time from the run's command file to the last write of its log."""
    try:
        start = (folder / "run.log.cmd").stat().st_mtime
        end = (folder / "run.log").stat().st_mtime
    except OSError:
        return None
    return max(end - start, 0.0) / 60


def run_conditions(folder, supply):
    """Supply and temperature of a run, from the header that signoff writes in its deck."""
    try:
        text = (folder / "run.sp").read_text(errors="replace")
    except OSError:
        return None, None
    volts = re.search(rf"^\.param {supply}=({NUMBER})", text, re.M)
    temp = re.search(rf"^\.temp ({NUMBER})", text, re.M)
    return (float(volts.group(1)) if volts else None), (float(temp.group(1)) if temp else None)


# ---------------------------------------------------------------- page
def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def results(root):
    rows, failures = [], 0
    for bench, mode, supply in BENCHES:
        for corner in CORNERS:
            folder = root / "spec" / bench / corner
            errors, reason = read_run(folder)
            minutes = run_minutes(folder)
            volts, temp = run_conditions(folder, supply)
            if errors is None:
                result = f"failed: {reason}"
            elif errors:
                result = f"failed: {errors} bits wrong"
            else:
                result = "pass"
            failures += errors != 0
            rows.append((bench, mode, corner, "none" if volts is None else f"{volts:.2f}",
                         "none" if temp is None else f"{temp:g}", "none" if errors is None else errors,
                         "none" if minutes is None else f"{minutes:.1f}", result))
    return rows, failures


def document(rows, failures, revision, seed):
    lines = [
        ".. " + "=" * 76,
        ".. patterns.rst  second pattern of the whole macro",
        ".. " + "=" * 76,
        "",
        "Second pattern",
        "==============",
        "",
        "The whole-macro benches macro_fast and macro_lp write a checkerboard and its",
        "inverse. The second pattern writes 16 distinct words, reads them in a random",
        "order, rewrites 8 of them with new values and reads all 16 again in another",
        "order. Every value differs from every other written. The values and both",
        f"orders come from Python's random.Random with the fixed seed {seed}, so the",
        "decks are the same on every run. Each read and each DOUT level held through a",
        "write or deselected cycle is judged as in the checkerboard decks, with the same",
        "simulator options, and a bit outside 10% of its rail counts as wrong. The decks",
        "simulate the extracted column slice in all 16 columns and the schematic of",
        "every other block.",
        "",
        "1. Runs",
        "-------",
        "",
        f"The runs were made from commit {revision} by ``make patterns``, which runs",
        "",
        f"    {COMMAND}",
        "",
        "for each bench at each of the five corners, at most JOBS runs at once (eight",
        "unless set), and then writes this page with scripts/patterns_page.py. The table below gives",
        "the bit errors of each run and its wall time in minutes, from the start of the",
        "run to the last write of its simulator log, with other simulations sharing",
        "the machine. A run that stopped, failed a measure or printed no bit_errors",
        "line is written as failed, and its bit errors as none.",
        "",
        *table(("Bench", "Mode", "Corner", "Supply (V)", "Temp (C)", "Bit errors", "Minutes", "Result"), rows),
        "",
    ]
    if failures:
        lines += [f"{failures} of {len(rows)} runs failed, as the table shows.", ""]
    else:
        lines += [f"Every one of the {len(rows)} runs read 0 bits wrong.", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="Write the page of the second pattern's runs.")
    parser.add_argument("runs", help="folder given to signoff sim as --out")
    parser.add_argument("-o", "--output", default="doc/patterns.rst", help="page to write")
    arguments = parser.parse_args()

    root = pathlib.Path(arguments.runs)
    if not root.is_dir():
        sys.exit(f"patterns_page: no run folder {root}")
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    import macro_deck
    from crossings import revision
    rows, failures = results(root)
    pathlib.Path(arguments.output).write_text(document(rows, failures, revision(),
                                                       macro_deck.SEED))
    print(f"patterns: {failures} of {len(rows)} runs failed, written to {arguments.output}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
