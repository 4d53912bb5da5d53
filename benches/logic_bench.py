#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py   Icarus runs of the logic bench and reset test
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

LOGIC_SOURCES = ["benches/logic_tb.sv", "model/dhv_sh_model.sv", "rtl/dhv_cal.sv"]
RESET_SOURCES = ["benches/logic_reset_tb.sv", "rtl/dhv_cal.sv"]
TIMEOUT_S = 900
SHOWN_LINES = 20

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


# ---- reading the benches' output ---------------------------------------------

def read_counts(text, names):
    """Counts printed once each as 'name = N'; lines with other names are skipped."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"line {number}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"line {number}: {name} = {value!r} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no line for " + ", ".join(missing))
    return found


def read_logic(text):
    counts = read_counts(text, ["failures", "checks"])
    if counts["checks"] == 0:
        raise BenchError("the logic bench made no checks")
    if counts["failures"] > counts["checks"]:
        raise BenchError(f"{counts['failures']} failures out of {counts['checks']} checks")
    return counts


def read_reset(text):
    counts = read_counts(text, ["unknown_outputs", "check_points"])
    if counts["check_points"] == 0:
        raise BenchError("the reset test reached no check point")
    return counts


# ---- Icarus -------------------------------------------------------------------

def run_bench(name, sources, folder):
    """Compile and run one bench in folder; its output, also kept in NAME.log."""
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(ROOT / source) for source in sources]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"iverilog did not run on {name}: {error}") from None
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on {name} (exit {built.returncode}):\n{built.stderr.strip()}")

    try:
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                             cwd=folder, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"vvp did not run on {name}: {error}") from None
    (folder / f"{name}.log").write_text(built.stderr + run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {name} (exit {run.returncode}):\n{run.stderr.strip()}")
    return run.stdout


def show_findings(name, text, folder):
    lines = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in lines[:SHOWN_LINES]:
        print(f"{name}: {line}", file=sys.stderr)
    if len(lines) > SHOWN_LINES:
        print(f"{name}: {len(lines) - SHOWN_LINES} more in {folder / (name + '.log')}", file=sys.stderr)


def measure(folder):
    folder = folder.resolve()
    logic_text = run_bench("logic_tb", LOGIC_SOURCES, folder)
    reset_text = run_bench("logic_reset_tb", RESET_SOURCES, folder)
    logic = read_logic(logic_text)
    reset = read_reset(reset_text)
    show_findings("logic_tb", logic_text, folder)
    show_findings("logic_reset_tb", reset_text, folder)
    return logic["failures"], logic["checks"], reset["unknown_outputs"]


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            failures, checks, unknown = measure(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench_") as scratch:
                failures, checks, unknown = measure(Path(scratch))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
