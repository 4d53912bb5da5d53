# ----------------------------------------------------------------------------
# layers.py   SG13G2 layer numbers and GDS reading
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db

# ---- SG13G2 layers, layer / datatype --------------------------------------
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class LayoutError(Exception):
    pass


# ---- reading -----------------------------------------------------------------

def open_layout(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} is not a readable layout ({error})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def region(layout, cell, name):
    """Flat, merged shapes of one layer below the cell."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---- command line -------------------------------------------------------------

def run(measure, description):
    """Parse FILE and --cell, then exit 0 (clean), 1 (violation) or 2 (no check)."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="top cell, needed when the file holds several")
    args = parser.parse_args()
    name = os.path.basename(sys.argv[0])
    try:
        layout, cell = open_layout(args.gds, args.cell)
        figures, failed = measure(layout, cell)
    except LayoutError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(2)

    for key, value in figures.items():
        print(f"{key} = {value}")
    sys.exit(1 if failed else 0)
