#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_wide_metal.py   spacing beside wide metal lines
# ----------------------------------------------------------------------------
import klayout.db as db

from layers import LayoutError, region, run

# ---- rules: layer, width above, run above, space (um) -------------------------
RULES = [("Metal1", 0.30, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    RULES += [(f"Metal{number}", 0.39, 1.0, 0.24), (f"Metal{number}", 10.0, 10.0, 0.60)]
# TM2.bR is a recommended rule, run by the PDK deck only on request. It is always
# checked here.
RULES.append(("TopMetal2", 5.0, 50.0, 5.0))

LAYER_NAMES = list(dict.fromkeys(rule[0] for rule in RULES))


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def violations(metal, wide, space, run_length):
    """Metal gaps narrower than space, beside a wide part for more than run_length (dbu)."""
    # The PDK deck checks Metal against its wide part with a shielded separation
    # check. That misses the gap between two wide lines, because the Metal
    # edge of each line shields the wide edge lying on it. The gaps are taken
    # from the Metal space check instead, which reports each gap once, and a
    # gap is kept when one side runs along a wide part for more than the run.
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run_length + 1, None)
    wide_edges = wide.edges()
    found = set()
    for pair in pairs.each():
        along = max((db.Edges(edge) & wide_edges).length() for edge in (pair.first, pair.second))
        if along > run_length:
            found.add(tuple(sorted([edge_key(pair.first), edge_key(pair.second)])))
    return found


def measure(layout, cell):
    metals = {name: region(layout, cell, name) for name in LAYER_NAMES}
    if all(metal.is_empty() for metal in metals.values()):
        raise LayoutError("no shapes on Metal1 to Metal5 or TopMetal2, nothing to check")

    # wide parts as the PDK deck opens them
    # Inductor areas are taken out of the wide TopMetal2, as in the PDK deck.
    inductor = region(layout, cell, "IND")
    found = {name: set() for name in LAYER_NAMES}
    for name, width, run_length, space in RULES:
        metal = metals[name]
        source = metal - inductor if name == "TopMetal2" else metal
        half = round(width / 2 / layout.dbu)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # One gap that breaks both rules of a layer is counted once.
        found[name] |= violations(metal, wide, round(space / layout.dbu), round(run_length / layout.dbu))

    figures = {f"{name.lower()}_violations": len(pairs) for name, pairs in found.items()}
    total = sum(figures.values())
    figures["wide_metal_violations"] = total
    return figures, total > 0


if __name__ == "__main__":
    run(measure, "spacing beside wide Metal1 to Metal5 and TopMetal2 lines")
