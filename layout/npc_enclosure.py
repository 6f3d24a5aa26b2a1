"""npc enclosure of every poly licon in a GDS: the kit's rule licon.15, 0.1 um.

signoff's DRC deck for sky130 does not carry this rule, so this check stands in for it on the drawn core.
It follows the rule as the kit's KLayout deck (sky130A.lydrc) writes it, npc.enclosing(licon.and(poly), 0.1,
euclidian), and also counts a poly licon that npc does not cover at all.

    python3 layout/npc_enclosure.py build/gds/tdt_core.gds

prints each violation and a summary line, and exits 1 on any violation or on an input it can't read.
"""
import os
import sys

import klayout.db as db

NPC, LICON, POLY = (95, 20), (66, 44), (66, 20)
ENCLOSURE_UM = 0.1


class RuleError(Exception):
    pass


def violations(gds_path):
    """List of (x, y, enclosure) in um, one for each edge of a poly licon with less than 0.1 um of npc
    beyond it (enclosure None for a poly licon that npc does not cover at all)."""
    if not os.path.isfile(gds_path):
        raise RuleError(f"no layout at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise RuleError(f"can't read {gds_path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{gds_path} has {len(tops)} top cells, not one")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(tops[0].begin_shapes_rec(index))

    poly_licons = region(LICON) & region(POLY)
    if poly_licons.is_empty():
        raise RuleError(f"{gds_path} has no licon on poly to check")
    npc = region(NPC)
    dbu = layout.dbu
    found = []
    pairs = npc.enclosing_check(poly_licons, round(ENCLOSURE_UM / dbu), False, db.Metrics.Euclidian)
    for pair in pairs.each():
        centre = pair.bbox().center()
        found.append((centre.x * dbu, centre.y * dbu, pair.distance() * dbu))
    for polygon in (poly_licons - npc).each():
        centre = polygon.bbox().center()
        found.append((centre.x * dbu, centre.y * dbu, None))
    return sorted(found, key=lambda item: (item[0], item[1]))


def main(argv):
    if len(argv) != 2:
        print("usage: npc_enclosure.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        found = violations(argv[1])
    except RuleError as error:
        print(f"licon.15: error: {error}", file=sys.stderr)
        return 1
    for x, y, enclosure in found:
        what = "not covered by npc" if enclosure is None else f"npc enclosure {enclosure:.3f} um"
        print(f"licon.15: ({x:.3f}, {y:.3f}) {what}")
    print(f"licon.15: {len(found)} violations of npc enclosure of poly licon {ENCLOSURE_UM} um in {argv[1]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
