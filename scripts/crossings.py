#!/usr/bin/env python3
# ============================================================================
# crossings.py  shortest benches at the range crossings
# ============================================================================
import argparse
import concurrent.futures
import csv
import datetime
import math
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = "signoff/wramlet.toml"
LIMITS = "signoff/wramlet.limits.toml"
SUPPLY = 0.95

# ---------------------------------------------------------------- crossings
# Slow and cold, fast and hot, both at the lowest low-power supply.
CROSSINGS = (("ss", 0), ("ff", 85))

# Bench, mismatch samples. signoff sim takes no single sample, so the sense
# bench runs the two of its row.
BENCHES = (
    ("cell_snm", 32),
    ("cell_write", 32),
    ("sense_lp", 2),
    ("access_lp", 0),
)

# Figures judged here that no row of the specification holds. Read access in
# low-power mode must settle within one 20 MHz cycle.
OWN_LIMITS = {"access_lp.tcq_ns": ("max", 50.0, "ns")}

STAGES = ("ck_wlen_ns", "wlen_wl_ns", "wl_done_ns", "done_sae_ns", "sae_latch_ns", "latch_dout_ns")

NUMBER = r"[-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|nan|inf)"


# ---------------------------------------------------------------- limits
def row_limits(path):
    """Bounds of every locked row keyed by BENCH.FIGURE, and each row's figure by its name."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    limits, figures = {}, {}
    for row in rows:
        if row.get("stretch"):
            continue
        figures[row["name"]] = row["figure"]
        for kind in ("min", "max"):
            if kind in row:
                limits[row["figure"]] = (kind, float(row[kind]), row.get("unit", ""))
    limits.update(OWN_LIMITS)
    return limits, figures


# ---------------------------------------------------------------- runs
def command(bench, corner, temp, samples, folder):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner,
            "--at", f"temp={temp}", "--at", f"vdd_lp={SUPPLY}",
            "--samples", str(samples), "-j", "1", "--out", str(folder)]


def run(bench, corner, temp, samples, root):
    folder = root / f"{bench}_{corner}"
    log = root / f"{bench}_{corner}.log"
    arguments = command(bench, corner, temp, samples, folder)
    started = datetime.datetime.now(datetime.timezone.utc)
    try:
        finished = subprocess.run(arguments, capture_output=True, text=True)
        text = finished.stdout + finished.stderr
        status = finished.returncode
    except OSError as error:
        text, status = f"{arguments[0]}: {error.strerror}\n", 127
    minutes = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds() / 60
    log.write_text(f"# {' '.join(arguments)}\n# exit {status}, {minutes:.1f} min\n{text}")
    return log


def read_log(log):
    """Exit status and wall minutes of one run, from the header of its log."""
    lines = log.read_text().splitlines()
    header = re.match(r"# exit (-?\d+), ([0-9.]+) min", lines[1]) if len(lines) > 1 else None
    if not header:
        return None, None
    return int(header.group(1)), float(header.group(2))


def read_values(path, bench, row_figures, samples):
    """Least and greatest figure of each row of this bench, from the values that signoff sim leaves.

    signoff sim cuts its printed line short after a few figures, so a row's
    figure is taken from here. A row with fewer values than runs is left out,
    which makes it fail.
    """
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                bench_name, _, figure = row_figures.get(record.get("row"), "").partition(".")
                if bench_name != bench:
                    continue
                try:
                    values.setdefault(figure, []).append(float(record["value"]))
                except (TypeError, ValueError):
                    values.setdefault(figure, []).append(math.nan)
    except OSError:
        return {}
    return {figure: (min(found), max(found)) for figure, found in values.items()
            if len(found) == max(samples, 1) and all(math.isfinite(value) for value in found)}


def read_run_logs(folder, bench):
    """Figures that the deck echoed in each simulator log of one bench, least and greatest.

    A log that reports a failed measure or an error gives nothing, since a
    failed measure keeps its old value in the lines that use it.
    """
    values = {}
    logs = sorted(folder.glob(f"spec/{bench}/*/run.log"))
    for log in logs:
        text = log.read_text(errors="replace")
        if re.search(r"fail|^\s*error", text, re.I | re.M):
            return {}
        for match in re.finditer(rf"^(\w+) = ({NUMBER})$", text, re.M):
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return {name: (min(found), max(found)) for name, found in values.items()
            if len(found) == len(logs) and all(math.isfinite(value) for value in found)}


def judge(bench, figure, limits, status, figures):
    """Worst figure and its verdict; a crash or a missing figure is a failure."""
    kind, bound, unit = limits[f"{bench}.{figure}"]
    if status != 0 or figure not in figures:
        return None, unit, f"{'at least' if kind == 'min' else 'at most'} {bound:g}", "failed"
    low, high = figures[figure]
    worst = low if kind == "min" else high
    if not math.isfinite(worst):
        verdict = "failed"
    elif kind == "min":
        verdict = "pass" if worst >= bound else "miss"
    else:
        verdict = "pass" if worst <= bound else "miss"
    return worst, unit, f"{'at least' if kind == 'min' else 'at most'} {bound:g}", verdict


# ---------------------------------------------------------------- document
def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def figure_names(bench, limits):
    return [key.split(".", 1)[1] for key in limits if key.startswith(bench + ".")]


def document(root, limits, row_figures, revision, rewritten=False):
    results, stages, runs, failures = [], [], [], 0
    for bench, samples in BENCHES:
        for corner, temp in CROSSINGS:
            log = root / f"{bench}_{corner}.log"
            status, minutes = read_log(log) if log.exists() else (None, None)
            figures = read_values(root / f"{bench}_{corner}" / "spec" / "values.csv", bench, row_figures, samples)
            echoed = read_run_logs(root / f"{bench}_{corner}", bench)
            figures.update({name: value for name, value in echoed.items() if f"{bench}.{name}" in OWN_LIMITS})
            draws = f"{samples}" if samples else "nominal"
            runs.append((bench, corner, f"{temp} C", draws, "no log" if status is None else status,
                         "none" if minutes is None else f"{minutes:.1f}"))
            for figure in figure_names(bench, limits):
                worst, unit, bound, verdict = judge(bench, figure, limits, status, figures)
                failures += verdict != "pass"
                shown = "none" if worst is None else f"{worst:.4g} {unit}"
                results.append((bench, figure, corner, f"{temp} C", f"{SUPPLY:.2f} V", draws,
                                shown, f"{bound} {unit}", verdict))
            if bench == "access_lp":
                stages.append((corner, f"{temp} C", *(
                    f"{echoed[name][0]:.3f}" if status == 0 and name in echoed else "none" for name in STAGES)))

    lines = [
        ".. " + "=" * 76,
        ".. crossings.rst  shortest benches at the range crossings",
        ".. " + "=" * 76,
        "",
        "Crossings",
        "=========",
        "",
        "The macro works from 0 C to 85 C, and in low-power mode from 0.95 V to 1.05 V.",
        "The shortest bench of each block was run once at the two crossings that these",
        "ranges allow with the slow and fast processes: ss at 0 C and ff at 85 C, each",
        "with the low-power supply (vdd_lp) at 0.95 V. The rows of the cell benches and",
        "of the low-power sense bench already hold vdd_lp at 0.95 V at every corner, so",
        "those runs repeat sign-off conditions. The low-power read access has no row",
        "and is run at the crossings only. The macro benches simulate the extracted",
        "column slice in all 16 columns and the schematic of every other block, with",
        "the slice's extracted BL wiring on RBL. The cell benches are schematic.",
        "",
        "1. Runs",
        "-------",
        "",
        f"The runs were made from commit {revision} by ``make crossings``, which runs",
        "scripts/crossings.py. That script calls ``signoff sim`` once for each bench and",
        "crossing, one ngspice thread a run and two runs at a time, and writes this page.",
        "The cell benches draw the 32 fixed-seed mismatch samples of their rows. The",
        "sense bench draws two samples, the fewest that ``signoff sim`` takes, and the",
        "low-power access bench runs once without mismatch. A run that exits with an",
        "error, prints no figure or reports a failed measure is written as failed.",
        *(["This page was written again from the logs of those runs by a later",
           "commit's ``scripts/crossings.py --from-logs``, with no simulation rerun."] if rewritten else []),
        "Each run is",
        "",
        f"    signoff sim {CONFIG} BENCH --corner PROCESS --at temp=TEMPERATURE",
        f"        --at vdd_lp={SUPPLY} --samples SAMPLES -j 1 --out FOLDER",
        "",
        "and the table below gives its exit status and wall time in minutes, with",
        "other simulations sharing the machine.",
        "",
        *table(("Bench", "Process", "Temperature", "Samples", "Exit", "Minutes"), runs),
        "",
        "2. Results",
        "----------",
        "",
        "The table below gives the worst figure of each run against its limit. The",
        "limits are those of the specification's rows, except the low-power access",
        "time, which no row holds and which is judged against the 50 ns cycle at 20 MHz.",
        "",
        *table(("Bench", "Figure", "Process", "Temperature", "Supply", "Samples", "Worst",
                "Limit", "Result"), results),
        "",
        "The stages of the last low-power read are given below in ns, from CK rise to",
        "WLEN, WLEN to the word line, the word line to DONE, DONE to SAE, SAE to the",
        "output latch and the output latch to DOUT.",
        "",
        *table(("Process", "Temperature", *STAGES), stages),
        "",
    ]
    if failures:
        lines += [f"{failures} figures failed or missed their limits, as the tables show.", ""]
    else:
        lines += ["Every figure met its limit.", ""]
    return "\n".join(lines), failures


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with uncommitted changes" if dirty else "")


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="Run the shortest benches at the range crossings.")
    parser.add_argument("--out", default="build/runs/rules_crossings", help="folder for the runs")
    parser.add_argument("--doc", default="doc/crossings.rst", help="page to write")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="runs at a time")
    parser.add_argument("--from-logs", action="store_true", help="write the page from the last runs' logs")
    arguments = parser.parse_args()

    root = pathlib.Path(arguments.out)
    root.mkdir(parents=True, exist_ok=True)
    limits, row_figures = row_limits(LIMITS)
    stamp = root / "revision.txt"
    if not arguments.from_logs:
        stamp.write_text(revision() + "\n")
        jobs = [(bench, corner, temp, samples) for bench, samples in BENCHES for corner, temp in CROSSINGS]
        # Old logs go first, so a run that is stopped can't leave an earlier figure on the page.
        for bench, corner, _, _ in jobs:
            (root / f"{bench}_{corner}.log").unlink(missing_ok=True)
        # The long whole-macro runs go first, so the two slots stay busy.
        jobs.sort(key=lambda job: job[0] not in ("access_lp", "sense_lp"))
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            for log in pool.map(lambda job: run(*job, root), jobs):
                print(f"done {log}", flush=True)
    text, failures = document(root, limits, row_figures, stamp.read_text().strip() if stamp.exists() else "unknown",
                              arguments.from_logs)
    pathlib.Path(arguments.doc).write_text(text)
    print(f"crossings: {failures} failed or missed, written to {arguments.doc}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
