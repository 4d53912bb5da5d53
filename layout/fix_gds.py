# ----------------------------------------------------------------------------
# fix_gds.py   implants and EXTBlock that Magic omits on rhigh
# ----------------------------------------------------------------------------
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18

layout = db.Layout()
layout.read(sys.argv[1])
poly, polyres, psd, nsd, extblock = (layout.layer(*pair) for pair in (GATPOLY, POLYRES, PSD, NSD, EXTBLOCK))

# Magic names generated cells TYPE_HASH. The shapes go into each resistor's own
# cell and cover its heads and body, because Magic drops even pSD on a resistor
# written inside a larger cell.
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rhigh", "rppd"):
        continue
    cover = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged()
    cover = cover.sized(round(GROW_UM / layout.dbu))
    cell.shapes(extblock).insert(cover)
    cell.shapes(psd).insert(cover)
    if kind == "rhigh":
        cell.shapes(nsd).insert(cover)

layout.write(sys.argv[2])
