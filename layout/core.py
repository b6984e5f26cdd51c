# ==============================================================================
# core.py   Layout of the integrator and comparator core
# ==============================================================================
import os

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, x1, y1, x2, y2, width=200):
    """Straight wire of the given width from one point to another."""
    half = width // 2
    box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def vias(x, y, low, high, across=False):
    """Via stack with landing pads from metal low to metal high; across lays the pads
    along x."""
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last):
        cut = CUTS[index]
        size = 420 if cut == "TopVia1" else 190
        half = size // 2
        box(cut, x - half, y - half, x + half, y + half)
        for metal in (METALS[index], METALS[index + 1]):
            if metal == "TopMetal1":
                box(metal, x - 820, y - 820, x + 820, y + 820)
            elif metal == "Metal5" and cut == "TopVia1":
                box(metal, x - 310, y - 310, x + 310, y + 310)
            elif across:
                box(metal, x - 250, y - 145, x + 250, y + 145)
            else:
                box(metal, x - 145, y - 250, x + 145, y + 250)


def label(net, name, x, y):
    text_layer = layout.layer(LAYERS[name][0], 25)
    pin_layer = layout.layer(LAYERS[name][0], 2)
    top.shapes(text_layer).insert(pya.Text(net, pya.Trans(x, y)))
    top.shapes(pin_layer).insert(pya.Box(x - 100, y - 100, x + 100, y + 100))


def region(cell, name, trans):
    return pya.Region(cell.begin_shapes_rec(layer[name])).merged().transformed(trans)


class Device:
    """One kit PCell. strips are its Metal1 source and drain strips, left to right."""

    def __init__(self, kind, w, l, ng, x, y, rotate=False):
        params = {"w": w, "l": l, "ng": str(ng)} if kind in ("nmos", "pmos") else {"w": w, "l": l}
        cell = layout.create_cell(kind, "SG13_dev", params)
        trans = pya.Trans(pya.Trans.R90, x, y) if rotate else pya.Trans(x, y)
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
        key = (lambda b: b.bottom) if rotate else (lambda b: b.left)
        self.strips = sorted((p.bbox() for p in region(cell, "Metal1", trans).each()), key=key)
        self.gates = sorted((p.bbox() for p in region(cell, "GatPoly", trans).each()), key=key)
        self.active = region(cell, "Activ", trans).bbox()

    def strip_x(self, index):
        return self.strips[index].center().x

    def gate_x(self, index):
        return self.gates[index].center().x


def gate_bar(gates, y_bar, ties=()):
    """Poly from each gate end to a horizontal poly bar at y_bar, with contacts and Metal1.

    The Metal1 bar also reaches down or up to every strip in ties (diodes, dummies).
    """
    for gate in gates:
        box("GatPoly", gate.left, y_bar, gate.right, gate.bottom if gate.bottom > y_bar else gate.top)
    left, right = min(g.left for g in gates), max(g.right for g in gates)
    box("GatPoly", left - 90, y_bar - 150, right + 90, y_bar + 150)
    for gate in gates:
        x = gate.center().x
        box("Cont", x - 80, y_bar - 80, x + 80, y_bar + 80)
    left = min([left - 50] + [s.left for s in ties])
    right = max([right + 50] + [s.right for s in ties])
    box("Metal1", left, y_bar - 130, right, y_bar + 130)
    for strip in ties:
        box("Metal1", strip.left, y_bar, strip.right, strip.bottom if strip.bottom > y_bar else strip.top)


def strip_pad(strip, y_pad):
    """Metal1 from a strip to a Via1 and Metal2 pad centred at y_pad."""
    x = strip.center().x
    box("Metal1", strip.left, min(y_pad, strip.bottom), strip.right, max(y_pad, strip.top))
    box("Metal1", x - 150, y_pad - 150, x + 150, y_pad + 150)
    box("Via1", x - 95, y_pad - 95, x + 95, y_pad + 95)
    box("Metal2", x - 100, y_pad - 145, x + 100, y_pad + 145)
    return x


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Top row first; digits are trim bits, F fixed units, D dummies. Above and
# below the band every bit's units start at the band, so each bit is one run
# of plates per column half, and every bit of two or more units is
# point-symmetric about the array centre. The switch band runs between rows
# 4 and 3.
ARRAY = [
    "D4FDD34D",
    "F4FFF34F",
    "F42FF34F",
    "F420134F",
    "F431F24F",
    "F43FF24F",
    "F43FFF4F",
    "D43FDF4D",
]
UNIT   = 4010       # cap_cmim w and l, as in the integrator
RIM    = 600        # Metal5 plate beyond the MIM
PLATE  = UNIT + 2 * RIM
PITCH  = PLATE + 2290
BAND   = 10310      # plate edge to plate edge across the switch band
EDGE   = 1145       # plate edge to the centre of the band's edge strips
X0     = 3000       # MIM corner of column 0
Y0     = 3000       # MIM corner of row 0
BITS   = range(5)

grid = list(reversed(ARRAY))
for bit, count in zip(BITS, (1, 2, 4, 8, 16)):
    assert "".join(ARRAY).count(str(bit)) == count
FIXED = "".join(ARRAY).count("F")
DUMMIES = "".join(ARRAY).count("D")


def unit_x(col):
    return X0 + col * PITCH


def unit_y(row):
    return Y0 + row * PITCH + (BAND + PLATE - PITCH if row >= 4 else 0)


RING        = 1990       # vss ring on Metal4, this far outside the plates
BAND_BOTTOM = unit_y(3) + UNIT + RIM
BAND_TOP    = unit_y(4) - RIM
LEFT        = unit_x(0) - RIM
RIGHT       = unit_x(7) + UNIT + RIM
BOTTOM      = unit_y(0) - RIM
TOP         = unit_y(7) + UNIT + RIM
EDGE_LOW    = BAND_BOTTOM + EDGE
EDGE_HIGH   = BAND_TOP - EDGE

for row in range(8):
    for col in range(8):
        Device("cmim", "%gu" % (UNIT / 1000), "%gu" % (UNIT / 1000), 0, unit_x(col), unit_y(row))

box("Metal4", LEFT - RING - 250, BOTTOM - RING - 250, RIGHT + RING + 250, BOTTOM - RING + 250)
box("Metal4", LEFT - RING - 250, TOP + RING - 250, RIGHT + RING + 250, TOP + RING + 250)
box("Metal4", LEFT - RING - 250, BOTTOM - RING - 250, LEFT - RING + 250, TOP + RING + 250)
box("Metal4", RIGHT + RING - 250, BOTTOM - RING - 250, RIGHT + RING + 250, TOP + RING + 250)

# Bottom-plate lines: Metal4 under the column half's own plates, a Via4 in
# the rim of each plate on the band side. A bit's line ends in the band; the
# fixed units and dummies beyond it take their own line out to the vss ring.
HALVES = {"top": range(4, 8), "bottom": range(3, -1, -1)}
line_x = {}
for col in range(8):
    for half, rows in HALVES.items():
        x = unit_x(col) + (2950 if (col, half) == (5, "bottom") else 1000)
        runs = []
        for row in rows:
            net = "vss" if grid[row][col] in "FD" else grid[row][col]
            if not runs or runs[-1][0] != net:
                runs.append([net, []])
            runs[-1][1].append(row)
        for net, run in runs:
            for row in run:
                y_rim = unit_y(row) - RIM // 2 if half == "top" else unit_y(row) + UNIT + RIM // 2
                box("Via4", x - 95, y_rim - 95, x + 95, y_rim + 95)
            y_far = unit_y(run[-1]) - RIM // 2 if half == "top" else unit_y(run[-1]) + UNIT + RIM // 2
            y_near = unit_y(run[0]) - RIM // 2 if half == "top" else unit_y(run[0]) + UNIT + RIM // 2
            if net == "vss":
                y_ring = TOP + RING if half == "top" else BOTTOM - RING
                wire("Metal4", x, y_near, x, y_ring, 290)
            else:
                line_x[(int(net), half, col)] = x
                wire("Metal4", x, y_far, x, y_near, 290)


# Top plates: TopMetal1 bars from each active plate to its active neighbours,
# across the band too; a dummy's top plate reaches its own vss pad beyond the
# ring. Bars rather than a sheet keep TopMetal1 off most of the plate rims.
active = [[grid[row][col] != "D" for col in range(8)] for row in range(8)]
for row in range(8):
    for col in range(8):
        cx, cy = unit_x(col) + UNIT // 2, unit_y(row) + UNIT // 2
        if not active[row][col]:
            if col in (0, 7):
                px, py = (LEFT - RING, cy) if col == 0 else (RIGHT + RING, cy)
            else:
                px, py = (cx, TOP + RING) if row == 7 else (cx, BOTTOM - RING)
            box("TopMetal1", min(cx, px) - 820, min(cy, py) - 820, max(cx, px) + 820, max(cy, py) + 820)
            vias(px, py, "Metal4", "TopMetal1")
            continue
        if col < 7 and active[row][col + 1]:
            box("TopMetal1", cx, cy - 820, cx + PITCH, cy + 820)
        if row < 7 and active[row + 1][col]:
            box("TopMetal1", cx - 820, cy, cx + 820, unit_y(row + 1) + UNIT // 2)
# ------------------------------------------------------------------------------
# Band: bottom-plate lines between node strips
# ------------------------------------------------------------------------------
# Metal5 tracks between the band's two edge strips, from the bottom: bit 3's
# line, a node strip, bit 4's, a node strip, bit 1's, a node strip, bit 2's.
# A bit line joins the Metal4 line of its upper column half to that of its
# lower one, so that no line passes under another bit's plates. Bit 0 has
# one unit and no line. Bit 2's line is as long as bit 3's for half the
# units, so it gets 1.2 um to its strips where the others get 0.55 um.
TRACK_OF = {3: EDGE_LOW + 840, 4: EDGE_LOW + 2520, 1: EDGE_LOW + 4200, 2: EDGE_LOW + 6530}
NODE_TRACKS = [EDGE_LOW, EDGE_LOW + 1680, EDGE_LOW + 3360, EDGE_LOW + 5040, EDGE_HIGH]
Y_TRUNK = NODE_TRACKS[2]                   # node strip that leaves the array
for y in NODE_TRACKS:
    box("Metal5", LEFT - RING, y - 145, RIGHT + RING, y + 145)
box("Metal5", LEFT - RING - 145, EDGE_LOW, LEFT - RING + 145, EDGE_HIGH)
box("Metal5", RIGHT + RING - 145, EDGE_LOW, RIGHT + RING + 145, EDGE_HIGH)
for y in NODE_TRACKS[1:4]:
    vias(LEFT - RING, y, "Metal5", "TopMetal1")
    vias(RIGHT + RING, y, "Metal5", "TopMetal1")
for col, x_pad in ((0, LEFT - RING), (7, RIGHT + RING)):
    box("TopMetal1", min(x_pad, unit_x(col) + UNIT // 2) - 820, NODE_TRACKS[1] - 820,
        max(x_pad, unit_x(col) + UNIT // 2) + 820, NODE_TRACKS[3] + 820)
box("TopMetal1", LEFT - 2500, Y_TRUNK - 820, LEFT - RING, Y_TRUNK + 820)

Y_HOOK = BAND_BOTTOM + 6620     # where a cluster meets its bit's upper Metal4 line
for bit in BITS:
    upper = [(col, x) for (b, half, col), x in line_x.items() if b == bit and half == "top"]
    lower = [(col, x) for (b, half, col), x in line_x.items() if b == bit and half == "bottom"]
    if bit == 4:
        for (col, x), _ in zip(upper, lower):
            wire("Metal4", x, BAND_BOTTOM - RIM // 2, x, BAND_TOP + RIM // 2, 290)
            box("Via4", x - 95, TRACK_OF[bit] - 95, x + 95, TRACK_OF[bit] + 95)
        xs = [x for col, x in upper]
    elif bit == 0:
        (col, x), = upper
        wire("Metal4", x, Y_HOOK, x, BAND_TOP + RIM // 2, 290)
        continue
    else:
        (col_up, x_up), = upper
        (col_low, x_low), = lower
        y = TRACK_OF[bit]
        wire("Metal4", x_up, min(y, Y_HOOK), x_up, BAND_TOP + RIM // 2, 290)
        wire("Metal4", x_low, y, x_low, BAND_BOTTOM - RIM // 2, 290)
        for x in (x_up, x_low):
            box("Via4", x - 95, y - 95, x + 95, y + 95)
        xs = [x_up, x_low]
    wire("Metal5", min(xs), TRACK_OF[bit], max(xs), TRACK_OF[bit], 290)

# ------------------------------------------------------------------------------
# Switch clusters
# ------------------------------------------------------------------------------
# One cluster per bit in the band: an NMOS row (inverter, plate switch stack,
# plate-short gate pair) over a PMOS row (inverter, lift of the switch stack,
# plate-short PMOS, lift of the gate pair). Heights are from the band's lower
# edge; strips take Metal1 up (NMOS) or down (PMOS) to Via1 and Metal2.
SWITCH_W = {4: 2400, 3: 1200, 2: 600, 1: 300, 0: 300}     # XMSnA and XMSnB, each
COLUMN_OF = {4: 1, 2: 2, 0: 3, 1: 4, 3: 5}                # upper column half of each bit
CLUSTER_X = {bit: unit_x(col) - 3400 for bit, col in COLUMN_OF.items()}
Y_VDD    = 450           # vdd rail, Metal1
Y_PPAD   = 945           # PMOS strip pads
Y_PTOP   = 1800          # PMOS active top
Y_GATE   = 2150          # gate bars of both rows
Y_NODE   = 2445          # node jog, Metal3
Y_NBOT   = 2500          # NMOS active bottom
Y_TRIMB  = 3600          # trimb jog, Metal3
Y_VSS    = 5650          # vss rail, Metal1
Y_NSTACK = EDGE_HIGH - BAND_BOTTOM       # node stack onto the band's upper edge strip
Y_BUS    = {4: 150, 2: 610, 0: 1070, 1: 1530, 3: 1990}      # trim inputs, Metal3
WELL_TOP = 2160


for bit in BITS:
    xc, yb = CLUSTER_X[bit], BAND_BOTTOM

    # PMOS row, active tops aligned
    ip = Device("pmos", "0.6u", "0.13u", 1, xc, yb + Y_PTOP - 600)
    sp = Device("pmos", "0.3u", "0.13u", 1, xc + 1300, yb + Y_PTOP - 300)
    tp = Device("pmos", "0.15u", "0.35u", 1, xc + 2600, yb + Y_PTOP - 300)
    tu = Device("pmos", "0.15u", "2u", 1, xc + 4200, yb + Y_PTOP - 300)

    # NMOS row, active bottoms aligned; the stacks are two-finger PCells whose
    # middle strip is the stack's inner node
    width = SWITCH_W[bit]
    inv = Device("nmos", "0.3u", "0.13u", 1, xc, yb + Y_NBOT)
    ss = Device("nmos", "%gu" % (2 * width / 1000), "0.13u", 2, xc + 1300, yb + Y_NBOT)
    ts = Device("nmos", "0.3u", "0.13u", 2, xc + 3630, yb + Y_NBOT)

    # gates
    gate_bar(ip.gates + sp.gates + tp.gates + inv.gates + ss.gates, yb + Y_GATE)
    gate_bar(tu.gates + ts.gates, yb + Y_GATE)

    # strip pads
    y_pad = yb + Y_PPAD
    x_trimb = strip_pad(ip.strips[0], y_pad)
    x_sw = strip_pad(sp.strips[1], y_pad)
    x_node = strip_pad(tp.strips[0], y_pad)
    x_bot = strip_pad(tp.strips[1], y_pad)
    x_tg = strip_pad(tu.strips[0], y_pad)
    for strip in (ip.strips[1], sp.strips[0], tu.strips[1]):
        box("Metal1", strip.left, yb + Y_VDD, strip.right, strip.bottom)
    y_low = yb + Y_NBOT + 300 + 265
    y_high = yb + Y_NBOT + width + 265
    strip_pad(inv.strips[0], y_low)
    strip_pad(ss.strips[1], y_high)
    x_bot_ss = strip_pad(ss.strips[2], y_high)
    x_bot_ts = strip_pad(ts.strips[0], y_low)
    strip_pad(ts.strips[1], y_low)
    x_node_ts = strip_pad(ts.strips[2], y_low)
    for strip in (inv.strips[1], ss.strips[0]):
        box("Metal1", strip.left, strip.top, strip.right, yb + Y_VSS)

    # trimb: inverter drains, then over to the gate pair's bar on Metal3
    wire("Metal2", x_trimb, y_pad, x_trimb, yb + Y_TRIMB)
    vias(x_trimb, yb + Y_TRIMB, "Metal2", "Metal3")
    wire("Metal3", x_trimb, yb + Y_TRIMB, xc + 5600, yb + Y_TRIMB)
    vias(xc + 5600, yb + Y_TRIMB, "Metal2", "Metal3")
    wire("Metal2", xc + 5600, yb + Y_GATE, xc + 5600, yb + Y_TRIMB)
    vias(xc + 5600, yb + Y_GATE, "Metal1", "Metal2")

    # sw and tg
    wire("Metal2", x_sw, y_pad, x_sw, y_high)
    wire("Metal2", x_tg, y_pad, x_tg, y_low)

    # bot: both stacks and the PMOS short, then up to the bit's line
    wire("Metal2", x_bot_ss, y_high, x_bot, y_high)
    box("Metal2", x_bot - 100, y_low - 145, x_bot_ts + 100, y_low + 145)
    wire("Metal2", x_bot, y_pad, x_bot, Y_HOOK)
    vias(x_bot, Y_HOOK, "Metal2", "Metal3", across=True)
    x_line = line_x[(bit, "top", COLUMN_OF[bit])]
    wire("Metal3", x_bot, Y_HOOK, x_line, Y_HOOK)
    vias(x_line, Y_HOOK, "Metal3", "Metal4", across=True)

    # node: PMOS short to the gate pair on Metal3, then up to the band's edge strip
    wire("Metal2", x_node, y_pad, x_node, yb + Y_NODE)
    vias(x_node, yb + Y_NODE, "Metal2", "Metal3", across=True)
    wire("Metal3", x_node, yb + Y_NODE, x_node_ts, yb + Y_NODE)
    vias(x_node_ts, yb + Y_NODE, "Metal2", "Metal3", across=True)
    wire("Metal2", x_node_ts, yb + Y_NODE, x_node_ts, yb + Y_NSTACK)
    vias(x_node_ts, yb + Y_NSTACK, "Metal2", "Metal5")

    # trim from its input line
    wire("Metal2", xc + 1050, yb + Y_BUS[bit], xc + 1050, yb + Y_GATE)
    vias(xc + 1050, yb + Y_GATE, "Metal1", "Metal2")
    vias(xc + 1050, yb + Y_BUS[bit], "Metal2", "Metal3", across=True)
    wire("Metal3", LEFT - 2500, yb + Y_BUS[bit], xc + 1050, yb + Y_BUS[bit])

    # well tie and substrate tie
    box("Activ", xc + 5300, yb + Y_VDD - 180, xc + 5800, yb + Y_VDD + 180)
    box("Cont", xc + 5470, yb + Y_VDD - 80, xc + 5630, yb + Y_VDD + 80)
    Device("ptap1", "0.78u", "0.78u", 0, xc + 5400, yb + Y_VSS - 500)

# well, PMOS implant and rails along the band
box("NWell", LEFT, BAND_BOTTOM, RIGHT, BAND_BOTTOM + WELL_TOP)
box("pSD", CLUSTER_X[4] - 180, BAND_BOTTOM + Y_PTOP - 900, CLUSTER_X[3] + 7120, BAND_BOTTOM + Y_PTOP + 300)
box("Metal1", LEFT - 2500, BAND_BOTTOM + Y_VDD - 150, RIGHT + RING - 400, BAND_BOTTOM + Y_VDD + 150)
box("Metal1", LEFT - 2500, BAND_BOTTOM + Y_VSS - 150, RIGHT + RING + 22700, BAND_BOTTOM + Y_VSS + 150)
vias(LEFT - RING, BAND_BOTTOM + Y_VSS, "Metal1", "Metal4")
vias(RIGHT + RING, BAND_BOTTOM + Y_VSS, "Metal1", "Metal4")


# ------------------------------------------------------------------------------
# Node exit, reset T-switch
# ------------------------------------------------------------------------------
# The node leaves the band on its middle node strip and turns into one
# Metal5 riser at X_NODE: down to the hold's input gate, through the reset
# switch's drain strip, up to the comparator's input gates. XMRA and both
# halves of XMRB are one three-finger PCell laid on its side, strips vdd,
# mid, node, mid from the bottom.
XR      = RIGHT + RING + 900               # left edge of the devices beside the array
X_NODE  = XR + 3010
Y_HOLD_IN = Y_TRUNK - 1530                 # gate bar of XMH1
Y_CMP_IN  = Y_TRUNK + 5060                 # gate bar of the pair's XM2 fingers
box("Metal5", RIGHT + RING, Y_TRUNK - 145, X_NODE + 145, Y_TRUNK + 145)
box("Metal5", X_NODE - 145, Y_HOLD_IN, X_NODE + 145, Y_CMP_IN)

reset = Device("pmos", "30u", "0.13u", 3, XR + 10800, Y_TRUNK - 1170, rotate=True)
box("Metal1", X_NODE - 145, Y_TRUNK - 145, X_NODE + 145, Y_TRUNK + 145)
vias(X_NODE, Y_TRUNK, "Metal1", "Metal5", across=True)

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
# Rows from the vss rail up: mirror and second-stage input on the substrate,
# the input pair in a well tied to the tail, then the tail source and the
# second-stage load in a vdd well. The pair is XM1 XM2 XM2 XM1 in one
# four-finger PCell (strips x, tail, m, tail, x) between two dummies tied to
# the tail; the mirror is XM3 XM4 sharing their source strip, between two
# dummies tied to vss.
Y_MIRROR = BAND_BOTTOM + Y_VSS + 450        # mirror active bottom
Y_PAIR   = Y_CMP_IN + 510                  # pair active bottom
Y_TAIL   = Y_PAIR + 3310 + 1800 + 310       # tail source active bottom, a well apart

# mirror row
dummy_n1 = Device("nmos", "1.6u", "4u", 1, XR - 300, Y_MIRROR)
mirror = Device("nmos", "3.2u", "4u", 2, XR + 4880, Y_MIRROR)
dummy_n2 = Device("nmos", "1.6u", "4u", 1, XR + 14440, Y_MIRROR)
m5 = Device("nmos", "0.27u", "0.5u", 1, XR + 19620, Y_MIRROR)
for strip in dummy_n1.strips + dummy_n2.strips + [mirror.strips[1], m5.strips[0]]:
    box("Metal1", strip.left, BAND_BOTTOM + Y_VSS, strip.right, strip.bottom)
y_bar = Y_MIRROR + 1600 + 330
gate_bar(mirror.gates, y_bar, ties=mirror.strips[:1])
gate_bar(dummy_n1.gates, y_bar, ties=dummy_n1.strips[1:])
gate_bar(dummy_n2.gates, y_bar, ties=dummy_n2.strips[:1])
gate_bar(m5.gates, Y_MIRROR + 300 + 330)

# pair row
x_pair = XR + 1300
pair = Device("pmos", "12u", "0.4u", 4, x_pair, Y_PAIR)
dummy_p1 = Device("pmos", "3u", "0.4u", 1, x_pair - 1480, Y_PAIR)
dummy_p2 = Device("pmos", "3u", "0.4u", 1, x_pair + 3820, Y_PAIR)
gate_bar(pair.gates[1:3], Y_CMP_IN)
y_vth = Y_PAIR + 3000 + 510
gate_bar(pair.gates[0:4:3], y_vth)
gate_bar(dummy_p1.gates, y_vth, ties=dummy_p1.strips[1:])
gate_bar(dummy_p2.gates, y_vth, ties=dummy_p2.strips[:1])
box("pSD", dummy_p1.active.left - 180, Y_PAIR - 300, dummy_p2.active.right + 180, Y_PAIR + 3300)
vias(X_NODE, Y_CMP_IN, "Metal1", "Metal5", across=True)

# tail source and second-stage load
tail_source = Device("pmos", "48u", "1u", 6, XR, Y_TAIL)
load = Device("pmos", "12u", "0.4u", 4, XR + 9300, Y_TAIL)
gate_bar(tail_source.gates + load.gates, Y_TAIL - 330)
Y_VDD_TOP = Y_TAIL + 8000 + 400
box("Metal1", RIGHT + RING - 700, Y_VDD_TOP - 150, XR + 13550, Y_VDD_TOP + 150)
for strip in tail_source.strips[0::2] + load.strips[0::2]:
    box("Metal1", strip.left, strip.top, strip.right, Y_VDD_TOP)

# wells, implant and ties
box("NWell", dummy_p1.active.left - 310, Y_PAIR - 310, XR + 7450, Y_PAIR + 3310)
box("NWell", XR - 1100, Y_TAIL - 310, XR + 13800, Y_VDD_TOP + 450)
box("pSD", XR - 180, Y_TAIL - 300, XR + 12900, Y_TAIL + 8300)


def well_tie(x, y):
    """N+ tie of 0.5 x 0.36 um with one contact, under Metal1."""
    box("Activ", x - 250, y - 180, x + 250, y + 180)
    box("Cont", x - 80, y - 80, x + 80, y + 80)
    box("Metal1", x - 250, y - 130, x + 250, y + 130)


well_tie(XR + 6900, Y_PAIR + 500)
well_tie(XR - 600, Y_VDD_TOP)
well_tie(XR + 13300, Y_VDD_TOP)
Device("ptap1", "0.78u", "0.78u", 0, XR + 21100, Y_MIRROR - 140)
box("Metal1", XR + 21240, BAND_BOTTOM + Y_VSS, XR + 21740, Y_MIRROR + 300)

# tail: pair sources, dummies and tie on one Metal2 line, up to the source's drains
y_tail = Y_PAIR + 500
for strip in dummy_p1.strips + dummy_p2.strips + pair.strips[1:4:2]:
    strip_pad(strip, y_tail)
box("Metal2", dummy_p1.strip_x(0) - 100, y_tail - 145, XR + 6900, y_tail + 145)
vias(XR + 6900, y_tail, "Metal1", "Metal2", across=True)
x_up = dummy_p1.strip_x(1)
y_drain = Y_TAIL + 400
wire("Metal2", x_up, y_tail, x_up, y_drain)
for strip in tail_source.strips[1::2]:
    strip_pad(strip, y_drain)
wire("Metal2", x_up, y_drain, tail_source.strip_x(5), y_drain)

# x: outer pair drains, mirror output and XM5's gate
y_x = Y_PAIR + 2500
for strip in (pair.strips[0], pair.strips[4]):
    strip_pad(strip, y_x)
    vias(strip.center().x, y_x, "Metal2", "Metal3", across=True)
x_out = mirror.strip_x(2)
y_low = Y_MIRROR + 800
wire("Metal3", pair.strip_x(0), y_x, x_out, y_x)
wire("Metal3", x_out, y_x, x_out, y_low)
strip_pad(mirror.strips[2], y_low)
vias(x_out, y_low, "Metal2", "Metal3")
y_m5 = Y_MIRROR + 630
vias(m5.gate_x(0) - 180, y_m5, "Metal1", "Metal2", across=True)
wire("Metal2", x_out, y_m5, m5.gate_x(0) - 180, y_m5)

# m: middle pair drain to the mirror's diode
y_m = Y_PAIR + 1500
strip_pad(pair.strips[2], y_m)
vias(pair.strip_x(2), y_m, "Metal2", "Metal3", across=True)
x_diode = mirror.strip_x(0)
wire("Metal3", pair.strip_x(2), y_m, x_diode, y_m)
wire("Metal3", x_diode, y_m, x_diode, y_low)
strip_pad(mirror.strips[0], y_low)
vias(x_diode, y_low, "Metal2", "Metal3")

# cmp: load drains down to XM5's drain and out at the right edge
X_EDGE = XR + 21800
for strip in load.strips[1::2]:
    strip_pad(strip, y_drain)
x_cmp = m5.strip_x(1)
wire("Metal2", load.strip_x(1), y_drain, x_cmp, y_drain)
strip_pad(m5.strips[1], Y_MIRROR + 150)
wire("Metal2", x_cmp, Y_MIRROR + 150, x_cmp, y_drain)
wire("Metal2", x_cmp, y_drain, X_EDGE, y_drain)

# vth: outer pair gates out at the right edge on Metal3
vias(pair.gate_x(3), y_vth, "Metal1", "Metal3", across=True)
wire("Metal3", pair.gate_x(3), y_vth, X_EDGE, y_vth)

# ------------------------------------------------------------------------------
# Middle node hold, below the reset switch
# ------------------------------------------------------------------------------
# NMOS row with its tops under the reset switch's well: the pair XMH1 (node)
# and XMH2 (mid) take their gates from above, the rest from below. The PMOS
# row under it has its gates on top and its sources on a vdd rail below.
Y_HN = Y_HOLD_IN - 510                     # NMOS active tops
h1 = Device("nmos", "0.3u", "4u", 1, XR + 1800, Y_HN - 300)
h2 = Device("nmos", "0.3u", "4u", 1, XR + 6980, Y_HN - 300)
ht = Device("nmos", "1u", "1u", 1, XR + 12160, Y_HN - 1000)
hd = Device("nmos", "1u", "1u", 1, XR + 14340, Y_HN - 1000)
hc = Device("nmos", "2u", "2u", 1, XR + 16520, Y_HN - 2000)
he = Device("nmos", "0.5u", "0.13u", 1, XR + 19700, Y_HN - 500)
gate_bar(h1.gates, Y_HOLD_IN)
gate_bar(h2.gates, Y_HOLD_IN)
vias(X_NODE, Y_HOLD_IN, "Metal1", "Metal5", across=True)
gate_bar(ht.gates + hd.gates, Y_HN - 1000 - 330, ties=hd.strips[:1])
gate_bar(hc.gates, Y_HN - 2000 - 330)
gate_bar(he.gates, Y_HN - 500 - 330)
Y_HOLD_VSS = Y_HN + 400
box("Metal1", ht.strips[1].left, Y_HOLD_VSS - 150, XR + 21740, Y_HOLD_VSS + 150)
for strip in (ht.strips[1], hd.strips[1], hc.strips[0], hc.strips[1], he.strips[1]):
    box("Metal1", strip.left, strip.top, strip.right, Y_HOLD_VSS)
box("Metal1", XR + 21240, Y_HOLD_VSS, XR + 21740, BAND_BOTTOM + Y_VSS)
Device("ptap1", "0.78u", "0.78u", 0, XR + 21100, Y_HN - 1900)
box("Metal1", XR + 21240, Y_HN - 1800, XR + 21740, Y_HOLD_VSS)

y_hp = Y_HN - 2000 - 330 - 150 - 180 - 150 - 330     # PMOS active tops
h3 = Device("pmos", "4u", "1u", 1, XR + 1200, y_hp - 4000)
h4 = Device("pmos", "4u", "1u", 1, XR + 3100, y_hp - 4000)
hb = Device("pmos", "2u", "1u", 1, XR + 5500, y_hp - 2000)
hp = Device("pmos", "2u", "1u", 1, XR + 7400, y_hp - 2000)
hf = Device("pmos", "4u", "0.5u", 1, XR + 9300, y_hp - 4000)
y_pbar = y_hp + 330
gate_bar(h3.gates + h4.gates, y_pbar, ties=h3.strips[:1])
gate_bar(hb.gates + hp.gates, y_pbar)
gate_bar(hf.gates, y_pbar)
Y_HOLD_VDD = y_hp - 4000 - 500
box("Metal1", RIGHT + RING - 700, Y_HOLD_VDD - 150, XR + 11000, Y_HOLD_VDD + 150)
for strip in (h3.strips[1], h4.strips[0], hb.strips[0], hp.strips[0]):
    box("Metal1", strip.left, Y_HOLD_VDD, strip.right, strip.bottom)
box("NWell", XR - 1100, Y_HOLD_VDD - 450, XR + 11550, y_hp + 310)
box("pSD", XR + 1020, y_hp - 4300, XR + 10660, y_hp + 300)
well_tie(XR - 600, Y_HOLD_VDD)
well_tie(XR + 11050, Y_HOLD_VDD)

# reset switch well, its tie and vdd strip
y_s0 = reset.strips[0].center().y
box("NWell", XR - 300, Y_TRUNK - 1480, XR + 11110, Y_TRUNK + 970)
well_tie(XR + 200, y_s0)
box("Metal1", RIGHT + RING - 700, y_s0 - 130, reset.strips[0].left + 200, y_s0 + 130)

# vdd spine on Metal3 between the ring and the devices
X_SPINE = RIGHT + RING - 550
wire("Metal3", X_SPINE, Y_HOLD_VDD, X_SPINE, Y_VDD_TOP)
for y in (Y_HOLD_VDD, BAND_BOTTOM + Y_VDD, y_s0, Y_VDD_TOP):
    vias(X_SPINE, y, "Metal1", "Metal3")

# mid: both outer strips of the reset switch, XMH2's gate, XMHP and XMHF
x_mid = hf.strip_x(1)
for y in (reset.strips[1].center().y, reset.strips[3].center().y):
    box("Metal1", x_mid - 170, y - 145, x_mid + 170, y + 145)
    vias(x_mid, y, "Metal1", "Metal3", across=True)
vias(x_mid, Y_HOLD_IN, "Metal1", "Metal3", across=True)
y_mid = y_hp - 1000
strip_pad(hf.strips[1], y_mid)
vias(x_mid, y_mid, "Metal2", "Metal3", across=True)
wire("Metal3", x_mid, y_mid, x_mid, reset.strips[3].center().y)
strip_pad(hp.strips[1], y_mid)
vias(hp.strip_x(1), y_mid, "Metal2", "Metal3", across=True)
wire("Metal3", hp.strip_x(1), y_mid, x_mid, y_mid)

# hold_s: pair sources and the tail device's drain
y_hs = Y_HN - 150
for strip in (h1.strips[1], h2.strips[0], ht.strips[0]):
    strip_pad(strip, y_hs)
wire("Metal2", h1.strip_x(1), y_hs, ht.strip_x(0), y_hs)

# hold_d: XMH1's drain to the PMOS mirror's diode
y_hd = y_hp - 1000
strip_pad(h1.strips[0], y_hs)
strip_pad(h3.strips[0], y_hd)
wire("Metal2", h3.strip_x(0), y_hd, h3.strip_x(0), y_hs)
wire("Metal2", h3.strip_x(0), y_hs, h1.strip_x(0), y_hs)

# hold_g: XMH2's drain, XMH4's drain, the cap and XMHF's gate on one Metal2 line
y_hg = Y_HN - 2300
strip_pad(h4.strips[1], y_hd)
wire("Metal2", h4.strip_x(1), y_hd, h4.strip_x(1), y_hg)
box("Metal1", h2.strips[1].left, y_hs - 900, h2.strips[1].right, h2.strips[1].bottom)
strip_pad(h2.strips[1], y_hs - 900)
wire("Metal2", h2.strip_x(1), y_hs - 900, h2.strip_x(1), y_hg)
x_hf = hf.gate_x(0)
vias(x_hf, y_pbar, "Metal1", "Metal2")
x_hc = hc.gate_x(0)
vias(x_hc, Y_HN - 2000 - 330, "Metal1", "Metal2")
wire("Metal2", h4.strip_x(1), y_hg, x_hc, y_hg)
wire("Metal2", x_hf, y_pbar, x_hf, y_hg, 290)
wire("Metal2", x_hc, Y_HN - 2000 - 330, x_hc, y_hg, 290)

# nbias: XMHB's drain up to the bar of XMHT and XMHD on Metal4
strip_pad(hb.strips[1], y_hd)
vias(hb.strip_x(1), y_hd, "Metal2", "Metal4", across=True)
x_nb = ht.gate_x(0)
wire("Metal4", hb.strip_x(1), y_hd, x_nb, y_hd)
wire("Metal4", x_nb, y_hd, x_nb, Y_HN - 1330)
vias(x_nb, Y_HN - 1330, "Metal1", "Metal4", across=True)

# hold_e: XMHF's other strip to the enable device
y_he = y_hp - 3000
strip_pad(hf.strips[0], y_he)
vias(hf.strip_x(0), y_he, "Metal2", "Metal3", across=True)
x_he = he.strip_x(0)
wire("Metal3", hf.strip_x(0), y_he, x_he, y_he)
strip_pad(he.strips[0], Y_HN - 250)
vias(x_he, Y_HN - 250, "Metal2", "Metal3")
wire("Metal3", x_he, y_he, x_he, Y_HN - 250)

# reset_n: switch gates on a vertical bar at the fingers' far ends, out at the
# right edge and down to the enable device
x_rg = reset.active.right + 330
for gate in reset.gates:
    box("GatPoly", gate.right, gate.bottom, x_rg, gate.top)
    box("Cont", x_rg - 80, gate.center().y - 80, x_rg + 80, gate.center().y + 80)
box("GatPoly", x_rg - 150, reset.gates[0].bottom - 90, x_rg + 150, reset.gates[-1].top + 90)
box("Metal1", x_rg - 130, reset.gates[0].bottom - 50, x_rg + 130, reset.gates[-1].top + 50)
y_rn = Y_TRUNK
vias(x_rg, y_rn, "Metal1", "Metal2")
x_rn = he.gate_x(0) + 750
wire("Metal2", x_rg, y_rn, X_EDGE, y_rn)
wire("Metal2", x_rn, y_rn, x_rn, Y_HN - 830)
box("Metal1", he.gate_x(0), Y_HN - 960, x_rn + 150, Y_HN - 700)
vias(x_rn, Y_HN - 830, "Metal1", "Metal2")

# vbp: comparator bar to the hold's bar on Metal4, and out at the right edge
x_vbp = hp.gate_x(0)
vias(x_vbp, y_pbar, "Metal1", "Metal4", across=True)
vias(x_vbp, Y_TAIL - 330, "Metal1", "Metal4", across=True)
wire("Metal4", x_vbp, y_pbar, x_vbp, Y_TAIL - 330)
vias(load.gate_x(3), Y_TAIL - 330, "Metal1", "Metal3", across=True)
wire("Metal3", load.gate_x(3), Y_TAIL - 330, X_EDGE, Y_TAIL - 330)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
for bit in BITS:
    label(f"trim{bit}", "Metal3", LEFT - 2400, BAND_BOTTOM + Y_BUS[bit])
label("vdd", "Metal1", LEFT - 2400, BAND_BOTTOM + Y_VDD)
label("vss", "Metal1", LEFT - 2400, BAND_BOTTOM + Y_VSS)
label("node", "TopMetal1", LEFT - 2400, Y_TRUNK)
label("cmp", "Metal2", X_EDGE - 100, y_drain)
label("vth", "Metal3", X_EDGE - 100, y_vth)
label("vbp", "Metal3", X_EDGE - 100, Y_TAIL - 330)
label("reset_n", "Metal2", X_EDGE - 100, y_rn)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/core.gds")
print("core: %.2f x %.2f um" % (top.dbbox().width(), top.dbbox().height()))
