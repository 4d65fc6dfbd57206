#!/usr/bin/env python3
"""Smallest space beside a wide metal line, less the space that its width and parallel run ask for.

A negative figure is a violation. The rules are those of the IHP SG13G2 KLayout deck
(values from sg13g2_tech_default.json); TM2.bR is one of its recommended rules.
"""
import argparse
import sys

import klayout.db as db

from gds import LayoutError, load, region

SEARCH_UM = 10.0

# rule, layer, wider than (um), parallel run more than (um), space (um)
RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


def closest_space(metal, width, run, reach):
    """Smallest space from the parts of metal wider than width to any metal, over a run above run."""
    # opening by half the width keeps what is strictly wider, as the kit's deck does
    wide = metal.sized(-(width // 2)).sized(width // 2)
    if wide.is_empty():
        return None
    pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None, run + 1)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else None


def widespace_margin(layout, top):
    dbu = layout.dbu
    worst = (SEARCH_UM, None)
    for rule, layer, width, run, space in RULES:
        metal = region(layout, top, layer)
        found = closest_space(metal, round(width / dbu), round(run / dbu),
                              round((space + SEARCH_UM) / dbu))
        if found is not None and found * dbu - space < worst[0]:
            worst = (found * dbu - space, rule)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has more than one")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.top)
        margin, rule = widespace_margin(layout, top)
    except LayoutError as error:
        sys.exit(f"rule_widespace: {error}")
    if rule:
        print(f"closest to its rule: {rule}")
    else:
        print(f"no wide line has a neighbour within {SEARCH_UM:g} um of its rule")
    print(f"widespace_margin_um = {margin:.3f}")


if __name__ == "__main__":
    main()
