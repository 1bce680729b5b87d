#!/usr/bin/env python3
# ============================================================================
# sequencer_tb.py  runs the sequencer bench in Icarus
# ============================================================================
import os
import re
import subprocess
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
SOURCES = (
    "tb/sequencer_tb.sv",
    "rtl/ctrl.sv",
    os.path.join(STDCELL, "sg13g2_stdcell.v"),
    os.path.join(STDCELL, "sg13g2_udp.v"),
)
SDF = "tb/sequencer_tb.sdf"
FIGURES = ("failures", "unknown_outputs")
RUN_SECONDS = 300

# Icarus reports these for every kit cell: it drops the ifnone edge paths and
# the timing checks, neither of which the bench relies on.
KIT_NOISE = re.compile(r"sorry: ifnone with an edge-sensitive path|warning: Timing checks are not supported")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- figures
def read_figures(text):
    """Return {name: count} for the bench's two figures, each printed once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        values[name] = int(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError("no " + " or ".join(missing) + " line")
    return values


def check_log(text):
    """Reject a run whose SDF was not applied or that stopped early."""
    for line in text.splitlines():
        if line.startswith(("SDF ERROR", "SDF WARNING", "FATAL", "ERROR")):
            raise BenchError(line.strip())
    return read_figures(text)


# ---------------------------------------------------------------- run
def run(command, log_path, timeout=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]}: {error.strerror}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {timeout} s")
    output = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return output


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "sequencer_tb")
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "sequencer_tb.vvp")

    try:
        for source in SOURCES + (SDF,):
            if not os.path.isfile(source):
                raise BenchError(f"{source}: no such file")

        compiled = run(["iverilog", "-g2012", "-gspecify", "-I", "rtl", "-s", "sequencer_tb",
                        "-o", image, *SOURCES], os.path.join(work, "compile.log"))
        for line in compiled.splitlines():
            if line.strip() and not KIT_NOISE.search(line):
                print(line)

        output = run(["vvp", "-n", image, f"+sdf={SDF}"], os.path.join(work, "sequencer_tb.log"),
                     timeout=RUN_SECONDS)
        values = check_log(output)
    except BenchError as error:
        print(f"sequencer_tb: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith(("FAIL", "unknown after")):
            print(line)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
