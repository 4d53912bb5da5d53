#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_latchup.py   LU.b substrate-tie distance of N+ areas
# ----------------------------------------------------------------------------
import math

import klayout.db as db

from layers import LayoutError, region, run

TIE_DISTANCE_UM = 20.0
DISC_POINTS = 256


def disc(radius):
    """Polygon inside a circle of the given radius.

    Its reach falls short by at most 2 nm at 20 um, which errs toward failing.
    """
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
        for k in range(DISC_POINTS)
    ])


def measure(layout, cell):
    activ = region(layout, cell, "Activ")
    if activ.is_empty():
        raise LayoutError("no Activ shapes, LU.b cannot be checked")

    # N+ and substrate ties as the PDK deck derives them
    # The PDK deck's PWell also leaves out a 1 nm gap along DigiSub edges. It is
    # ignored here because it moves no distance by a measurable amount.
    well = region(layout, cell, "NWell") + region(layout, cell, "PWell.block")
    psd = region(layout, cell, "pSD")
    nplus = activ - psd - region(layout, cell, "nSD.block") - well
    ties = (activ & psd) - well
    if not nplus.is_empty() and ties.is_empty():
        raise LayoutError("N+ Activ outside NWell but no substrate tie, LU.b cannot be checked")

    # N+ beyond reach of every tie
    # The PDK deck flags only N+ shapes that lie wholly beyond 20 um, and grows the
    # ties in 0.5 um octagonal steps. Here the part of every N+ shape beyond
    # 20 um is measured, with a round halo, because a long N+ strip that
    # reaches a tie at one end must still fail at its far end.
    reach = ties.minkowski_sum(disc(TIE_DISTANCE_UM / layout.dbu)).merged()
    far = (nplus - reach).merged()

    area = far.area() * layout.dbu ** 2
    figures = {
        "lub_nplus_area_um2": f"{nplus.area() * layout.dbu ** 2:.3f}",
        "lub_far_area_um2": f"{area:.3f}",
        "lub_far_regions": far.count(),
    }
    return figures, far.count() > 0


if __name__ == "__main__":
    run(measure, "LU.b: N+ Activ farther than 20 um from a substrate tie")
