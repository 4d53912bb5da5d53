#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# yield_sample.py   trim search and settling of one mismatch sample
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

OFFSET_LIMIT_MV = 1.5
SETTLE_LIMIT_MV = 0.8

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SampleError(Exception):
    pass


def figures(text, names):
    """Named figures from ngspice output, the last value of each."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SampleError(f"no {', '.join(missing)} in the simulator output")
    return {name: found[name] for name in names}


def trim_pins(code):
    """Pin levels t0..t5 of a signed code, in two's complement."""
    if not -32 <= code <= 31 or code != int(code):
        raise SampleError(f"trim code {code} out of range")
    bits = int(code) & 0x3F
    return [(bits >> index) & 1 for index in range(6)]


def deck(bench, root, header, netlist, replace=()):
    """Bench text with this sample's models and cells, includes made absolute."""
    lines = Path(bench).read_text().splitlines()
    body = "\n".join(lines[1:])
    body = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {Path(root) / m.group(1)}", body, flags=re.M)
    for pattern, new in replace:
        body, count = re.subn(pattern, new, body, flags=re.M)
        if count != 1:
            raise SampleError(f"{bench} has {count} lines like {pattern!r}")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def simulate(name, text, folder):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", run.stdout, re.M):
        raise SampleError(f"{name} simulation failed, see {name}.log")
    return run.stdout


def main():
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"yield_sample: {error.args[0]} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {kit / name}" for name in OSDI]
    init.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")

    try:
        # trim code by DC
        text = deck(root / "benches/offset.sp", root, header, netlist)
        offset = figures(simulate("offset", text, folder), ["trimmed_mv", "untrimmed_mv", "code"])

        # settle transient at that code
        pins = trim_pins(offset["code"])
        replace = [(rf"^vt{index}\s+t{index}\s+0\s+0\s*$", f"vt{index} t{index} 0 {{{level}*vdd}}")
                   for index, level in enumerate(pins)]
        text = deck(root / "benches/settle.sp", root, header, netlist, replace)
        settle = figures(simulate("settle", text, folder), ["err_mv", "memory_mv", "vocm_err_mv"])
    except SampleError as error:
        print(f"yield_sample: {error}", file=sys.stderr)
        return 1

    passed = (offset["trimmed_mv"] <= OFFSET_LIMIT_MV and settle["err_mv"] <= SETTLE_LIMIT_MV
              and settle["memory_mv"] <= SETTLE_LIMIT_MV)
    print(f"pass = {int(passed)}")
    print(f"code = {offset['code']:.0f}")
    for name, value in list(offset.items())[:2] + list(settle.items()):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
