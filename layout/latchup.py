# ==============================================================================
# latchup.py   Substrate-tie reach of a drawn cell (kit rule LU.b)
# ==============================================================================
# LU.b: no part of N+ Activ in PWell may be more than 20 um from a pSD-PWell
# tie. The kit's KLayout deck, which signoff runs, flags an N+ Activ shape only
# when no part of it is within reach of a tie. A long shape with one end in
# reach therefore passes there. This check measures every part of every shape.
#
#   klayout -zz -r layout/latchup.py -rd gds=build/layout/core.gds
#
# The limit is LU_b from the kit's DRC values. Layers as the kit's deck
# derives them: PWell is the cell less NWell and PWell:block, N+ Activ is Activ
# in PWell outside pSD and nSD:block, a tie is Activ in PWell under pSD. The
# reach of the ties is their Minkowski sum with a 128-gon inscribed in a
# circle of the limit's radius, so it falls short of the true reach by at
# most 0.03% and never passes a part that is out of reach. Exit 1 names each
# part out of reach; a missing file, kit value or N+ Activ is exit 2.
import json
import math
import os
import sys

import pya


def fail(message, code=2):
    print("latchup: " + message)
    sys.exit(code)


def rule_value(name):
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "drc", "rule_decks", "sg13g2_tech_default.json")
    if not os.path.isfile(path):
        fail("kit DRC values not found: " + path)
    with open(path) as handle:
        values = json.load(handle).get("drc_rules", {})
    if name not in values:
        fail(f"{name} not in {path}")
    return float(values[name])


def shapes(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


def reach(ties, radius, dbu, sides=128):
    """Every point within radius of a tie (inscribed polygon, so never more)."""
    r = radius / dbu
    circle = pya.Polygon([pya.Point(int(math.floor(r * math.cos(2 * math.pi * k / sides))),
                                    int(math.floor(r * math.sin(2 * math.pi * k / sides)))) for k in range(sides)])
    return ties.minkowski_sum(circle).merged()


def main():
    path = globals().get("gds")
    if not path or not os.path.isfile(path):
        fail(f"no layout to read (gds={path})")
    limit = rule_value("LU_b")
    layout = pya.Layout()
    layout.read(path)
    cell = layout.top_cell()
    dbu = layout.dbu

    activ, psd = shapes(layout, cell, 1, 0), shapes(layout, cell, 14, 0)
    nsd_block, nwell, pwell_block = shapes(layout, cell, 7, 21), shapes(layout, cell, 31, 0), shapes(layout, cell, 46, 21)
    pwell = pya.Region(cell.bbox()) - pwell_block - nwell
    n_activ = ((activ - (psd + nsd_block)) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()
    if n_activ.is_empty():
        fail(f"no N+ Activ in PWell in {path}")

    beyond = n_activ - reach(ties, limit, dbu)
    summary = f"{n_activ.count()} N+ Activ shapes, {ties.count()} substrate ties, LU.b limit {limit:g} um"
    if not beyond.is_empty():
        for part in beyond.each():
            box = part.bbox()
            print("latchup: LU.b part of N+ Activ beyond %g um of any tie: %.2f %.2f .. %.2f %.2f um (centre %.2f, %.2f)"
                  % (limit, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu,
                     box.center().x * dbu, box.center().y * dbu))
        fail(f"FAIL, {beyond.count()} part{'' if beyond.count() == 1 else 's'} out of reach; {summary}", 1)

    # the largest distance, to 10 nm, by bisection on the reach
    low, high = 0.0, limit
    while high - low > 0.01:
        middle = (low + high) / 2
        if (n_activ - reach(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    print(f"latchup: PASS, every part of N+ Activ within {high:.2f} um of a substrate tie; {summary}")


main()
