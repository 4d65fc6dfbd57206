#!/usr/bin/env python3
"""Largest distance from any part of an N+ area outside NWell to the nearest substrate tie.

IHP SG13G2 rule LU.b (7.2 Latch-up): "Max. space from any portion of N+Activ inside
PWell to an pSD-PWell tie is 20.00 um". The layers and derivations follow the kit's
KLayout deck: N+ is Activ not covered by pSD or nSD:block, the tie is Activ and pSD,
and PWell is everything outside NWell and PWell:block. The kit's deck only flags N+
shapes that touch no tie grown by 20 um; this prints the distance itself.
"""
import argparse
import math
import sys

import klayout.db as db

from gds import LayoutError, load, region

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

CIRCLE_POINTS = 64


def disk(radius):
    # vertices on the circle, so the grown ties cover slightly less than the true
    # distance and the figure errs high by at most 0.12 %
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def lub_distance(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = db.Region(top.bbox()) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    n_active = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if n_active.is_empty():
        return 0.0
    if ties.is_empty():
        raise LayoutError("N+ active outside NWell but no substrate tie")

    # smallest growth of the ties that covers every N+ shape, by bisection in database units
    def covered(radius):
        return (n_active - ties.minkowski_sum(disk(radius))).is_empty()

    low = 0
    high = 1
    while not covered(high):
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has more than one")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.top)
        distance = lub_distance(layout, top)
    except LayoutError as error:
        sys.exit(f"rule_lub: {error}")
    print(f"lub_distance_um = {distance:.3f}")


if __name__ == "__main__":
    main()
