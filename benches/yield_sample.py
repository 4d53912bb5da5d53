#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# yield_sample.py   trim search and settling of one mismatch sample
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from spice_deck import SimulationError, deck, figures, simulate, trim_replacements, write_spiceinit

OFFSET_LIMIT_MV = 1.5
SETTLE_LIMIT_MV = 0.8
OUTPUT_CM_LIMIT_MV = 20.0

def main():
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"yield_sample: {error.args[0]} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    write_spiceinit(folder, root)

    try:
        # trim code by DC
        text = deck(root / "benches/offset.sp", root, header, netlist)
        offset = figures(simulate("offset", text, folder), ["trimmed_mv", "untrimmed_mv", "code"])

        # settle transient at that code
        text = deck(root / "benches/settle.sp", root, header, netlist, trim_replacements(offset["code"]))
        settle = figures(simulate("settle", text, folder), ["err_mv", "memory_mv", "vocm_err_mv"])
    except SimulationError as error:
        print(f"yield_sample: {error}", file=sys.stderr)
        return 1

    passed = (offset["trimmed_mv"] <= OFFSET_LIMIT_MV and settle["err_mv"] <= SETTLE_LIMIT_MV
              and settle["memory_mv"] <= SETTLE_LIMIT_MV)
    passed_all = passed and settle["vocm_err_mv"] <= OUTPUT_CM_LIMIT_MV
    print(f"pass = {int(passed)}")
    print(f"pass_all = {int(passed_all)}")
    print(f"code = {offset['code']:.0f}")
    for name, value in list(offset.items())[:2] + list(settle.items()):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
