#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_bench.py   routed slack, derate and violations of dhv_cal
# ----------------------------------------------------------------------------
import argparse
import itertools
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "dhv_cal" / "base"

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATE_OPTIONS = (("early", "late"), ("cell_delay", "net_delay"), ("data", "clock"), ("rise", "fall"))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    if not Path(path).is_file():
        raise FlowError(f"no report {path}")
    return Path(path).read_text()


# ---- slack by corner -------------------------------------------------------

def corner_slacks(text):
    """Worst slack of each '==== CORNER CHECK' table, over its path groups."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("===="):
            section = tuple(line.split()[1:])
            continue
        if len(section or ()) != 2 or section[1] not in CHECKS:
            continue
        words = line.split()
        if not words or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        row = re.match(rf"^(\S.*?)\s+({NUMBER})\s*$", line)
        if not row:
            raise FlowError(f"line {number} of the corner report reads {line.strip()!r}")
        slack = float(row.group(2))
        slacks[section] = min(slack, slacks.get(section, slack))
    return slacks


def worst_slack(slacks, corners=CORNERS):
    missing = [f"{corner} {check}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return min(slacks[(corner, check)] for corner in corners for check in CHECKS)


# ---- routing checks --------------------------------------------------------

def routing_counts(text):
    counts = {}
    for key in ("antenna_nets", "unrouted_nets"):
        found = re.findall(rf"^{key} (\S+)\s*$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise FlowError(f"the corner report has no single count of {key}")
        counts[key] = int(found[0])
    return counts


def drc_count(text):
    """Violations in the detailed router's DRC report; an empty report is clean."""
    count = len(re.findall(r"^violation type:", text, re.M))
    if count == 0 and text.strip():
        raise FlowError("the routing DRC report holds text but no violation entries")
    return count


# ---- derate ----------------------------------------------------------------

def derate_pct(sdc):
    """Least design-wide early or late derate, in percent, over every delay it can apply to."""
    factors = {}
    for line in re.sub(r"\\\n", " ", sdc).splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if any(word.startswith("[") for word in words) or "-cell_check" in words:
            continue
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise FlowError(f"derate line reads {line.strip()!r}")
        chosen = [[option for option in options if f"-{option}" in words] or list(options)
                  for options in DERATE_OPTIONS]
        for key in itertools.product(*chosen):
            factors[key] = float(values[0])

    margins = []
    for key in itertools.product(*DERATE_OPTIONS):
        factor = factors.get(key, 1.0)
        margins.append(100 * (1 - factor) if key[0] == "early" else 100 * (factor - 1))
    return round(min(margins), 4)


# ---- flow run --------------------------------------------------------------

def run_flow():
    run = subprocess.run(["bash", str(FLOW_SCRIPT)], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        tail = (run.stdout + run.stderr).splitlines()[-20:]
        raise FlowError(f"the flow stopped with exit {run.returncode}; its last lines:\n" + "\n".join(tail))


def figures(work=WORK, log=sys.stderr):
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE
    if not (results / "6_final.odb").is_file():
        raise FlowError(f"no routed design {results / '6_final.odb'}")

    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    routing = routing_counts(read(reports / "6_corners.rpt"))
    drc = drc_count(read(reports / "5_route_drc.rpt"))
    for corner in CORNERS:
        print(f"flow_bench: {corner} setup {slacks.get((corner, 'setup'))} ns, "
              f"hold {slacks.get((corner, 'hold'))} ns", file=log)
    print(f"flow_bench: {drc} DRC, {routing['antenna_nets']} antenna, "
          f"{routing['unrouted_nets']} unrouted", file=log)
    return {
        "worst_slack_ns": worst_slack(slacks),
        "derate_pct": derate_pct(read(results / "6_final.sdc")),
        "violations": drc + routing["antenna_nets"] + routing["unrouted_nets"],
    }


def main():
    parser = argparse.ArgumentParser(description="Run the flow of dhv_cal and print its figures.")
    parser.add_argument("--no-run", action="store_true", help="read the reports of the last run")
    arguments = parser.parse_args()

    try:
        if not arguments.no_run:
            run_flow()
        found = figures(log=sys.stderr)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    print(f"worst_slack_ns = {found['worst_slack_ns']:.4f}")
    print(f"derate_pct = {found['derate_pct']:g}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
