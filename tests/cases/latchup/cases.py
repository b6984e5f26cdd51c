# ==============================================================================
# cases.py   Small layouts for the LU.b reach check (layout/latchup.py)
# ==============================================================================
# Writes one GDS per case into the folder given as out:
#
#   klayout -zz -r tests/cases/latchup/cases.py -rd out=DIR
#
# Each case is Activ (1/0), pSD (14/0) and NWell (31/0) boxes in um. A tie is
# a 0.78 um square of Activ under pSD; an N+ strip is Activ with no pSD.
import os

import pya

TIE = 0.78


def tie(x, y):
    return [("Activ", x, y, x + TIE, y + TIE), ("pSD", x - 0.03, y - 0.03, x + TIE + 0.03, y + TIE + 0.03)]


STRIP = [("Activ", 0.0, 0.0, 30.0, 0.5)]       # N+ strip, 30 um long
CASES = {
    # one tie 0.3 um beyond the strip's left end: its far end is 30.3 um away
    "one_end": STRIP + tie(-1.08, -0.14),
    # a tie 0.3 um beyond each end: no part is more than 15.3 um from one
    "both_ends": STRIP + tie(-1.08, -0.14) + tie(30.3, -0.14),
    # no tie at all
    "no_tie": STRIP,
    # the only P+ Activ sits in an NWell, so it is no substrate tie
    "tie_in_nwell": STRIP + tie(-1.08, -0.14) + [("NWell", -1.5, -0.6, -0.01, 1.1)],
    # a tie and no N+ Activ: nothing for the check to judge
    "no_n_activ": tie(0.0, 0.0),
}
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}

out = globals().get("out")
if not out:
    raise SystemExit("cases.py: give the output folder as -rd out=DIR")
os.makedirs(out, exist_ok=True)
for name, boxes in CASES.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(out, name + ".gds"))
