# ----------------------------------------------------------------------------
# spice_deck.py   decks, runs and figures of command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(Exception):
    pass


def figures(text, names):
    """Named figures from simulator output, the last value of each."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in the simulator output")
    return {name: found[name] for name in names}


def figures_in(path, names):
    """Named figures from a simulator or bench log file."""
    return figures(Path(path).read_text(errors="replace"), names)


def trim_pins(code):
    """Pin levels t0..t5 of a signed code, in two's complement."""
    if not -32 <= code <= 31 or code != int(code):
        raise SimulationError(f"trim code {code} out of range")
    bits = int(code) & 0x3F
    return [(bits >> index) & 1 for index in range(6)]


def trim_replacements(code):
    """Deck edits that drive the trim pins vt0..vt5 with a signed code."""
    return [(rf"^vt{index}\s+t{index}\s+0\s+0\s*$", f"vt{index} t{index} 0 {{{level}*vdd}}")
            for index, level in enumerate(trim_pins(code))]


def deck(bench, root, header, netlist, replace=()):
    """Bench text with this run's models and cells, includes made absolute."""
    lines = Path(bench).read_text().splitlines()
    body = "\n".join(lines[1:])
    body = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {Path(root) / m.group(1)}", body, flags=re.M)
    for pattern, new in replace:
        body, count = re.subn(pattern, lambda m: new, body, flags=re.M)
        if count != 1:
            raise SimulationError(f"{bench} has {count} lines like {pattern!r}")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def write_spiceinit(folder, root):
    """One-thread start-up file with the kit's compiled models."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {kit / name}" for name in OSDI]
    init.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")


def simulate(name, text, folder):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", run.stdout, re.M):
        raise SimulationError(f"{name} simulation failed, see {name}.log")
    return run.stdout
