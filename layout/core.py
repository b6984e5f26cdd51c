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


def well_tie(x, y):
    """N+ tie of 0.5 x 0.36 um with one contact, under Metal1."""
    box("Activ", x - 250, y - 180, x + 250, y + 180)
    box("Cont", x - 80, y - 80, x + 80, y + 80)
    box("Metal1", x - 250, y - 130, x + 250, y + 130)


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Top row first: digits are trim bits, F fixed units, D dummies. The switch
# band runs between the fourth and fifth rows. Each bit's units start at the
# band, so a column half holds one run of a bit and its Metal4 line never
# passes under another bit's plate. Bits 1 to 4 are point-symmetric about
# the array centre. Plates stand 2.29 um apart with nothing between them:
# node strips or a node floor around the trim plates would take the plates'
# fringe off the substrate, but bit 4 would carry them at code 16 and the
# drawn untrimmed rate at fast would fall below 0.75 MHz.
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

# units and vss ring
for row in range(8):
    for col in range(8):
        Device("cmim", "%gu" % (UNIT / 1000), "%gu" % (UNIT / 1000), 0, unit_x(col), unit_y(row))
box("Metal4", LEFT - RING - 250, BOTTOM - RING - 250, RIGHT + RING + 250, BOTTOM - RING + 250)
box("Metal4", LEFT - RING - 250, TOP + RING - 250, RIGHT + RING + 250, TOP + RING + 250)
box("Metal4", LEFT - RING - 250, BOTTOM - RING - 250, LEFT - RING + 250, TOP + RING + 250)
box("Metal4", RIGHT + RING - 250, BOTTOM - RING - 250, RIGHT + RING + 250, TOP + RING + 250)

# Bottom-plate lines on Metal4 under each column half's own plates, a Via4
# in every plate's rim on the band side. Fixed units and dummies beyond a
# bit's run take their own line out to the vss ring. The lower half of
# column 5 moves its line right, clear of bit 3's line from the upper half,
# which runs down through the band.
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


# Top plates joined by TopMetal1 bars to their active neighbours, across the
# band too. A dummy's top plate goes to its own vss pad beyond the ring.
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
# Each line joins its bit's upper and lower Metal4 lines. Bit 2's line is as
# long as bit 3's for half the units, so it stands 1.2 um from its strips
# where the others stand 0.55 um, which brings its step error from 0.23 to
# 0.11 LSB at typical.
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
# One cluster per bit under its upper column: an NMOS row (inverter, plate
# switch stack, plate-short gate pair) over a PMOS row (inverter, lift of the
# switch stack, plate-short PMOS, lift of the gate pair). Heights are from
# the band's lower edge.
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
    x_cluster, y_band = CLUSTER_X[bit], BAND_BOTTOM

    # PMOS row, active tops aligned
    inv_p = Device("pmos", "0.6u", "0.13u", 1, x_cluster, y_band + Y_PTOP - 600)
    lift_s = Device("pmos", "0.3u", "0.13u", 1, x_cluster + 1300, y_band + Y_PTOP - 300)
    short_p = Device("pmos", "0.15u", "0.35u", 1, x_cluster + 2600, y_band + Y_PTOP - 300)
    lift_t = Device("pmos", "0.15u", "2u", 1, x_cluster + 4200, y_band + Y_PTOP - 300)

    # NMOS row, active bottoms aligned; each stack is one two-finger PCell
    width = SWITCH_W[bit]
    inv_n = Device("nmos", "0.3u", "0.13u", 1, x_cluster, y_band + Y_NBOT)
    switch = Device("nmos", "%gu" % (2 * width / 1000), "0.13u", 2, x_cluster + 1300, y_band + Y_NBOT)
    short_n = Device("nmos", "0.3u", "0.13u", 2, x_cluster + 3630, y_band + Y_NBOT)

    # gates
    gate_bar(inv_p.gates + lift_s.gates + short_p.gates + inv_n.gates + switch.gates, y_band + Y_GATE)
    gate_bar(lift_t.gates + short_n.gates, y_band + Y_GATE)

    # strip pads
    y_pad = y_band + Y_PPAD
    x_trimb = strip_pad(inv_p.strips[0], y_pad)
    x_sw = strip_pad(lift_s.strips[1], y_pad)
    x_node = strip_pad(short_p.strips[0], y_pad)
    x_bot = strip_pad(short_p.strips[1], y_pad)
    x_tg = strip_pad(lift_t.strips[0], y_pad)
    for strip in (inv_p.strips[1], lift_s.strips[0], lift_t.strips[1]):
        box("Metal1", strip.left, y_band + Y_VDD, strip.right, strip.bottom)
    y_low = y_band + Y_NBOT + 300 + 265
    y_high = y_band + Y_NBOT + width + 265
    strip_pad(inv_n.strips[0], y_low)
    strip_pad(switch.strips[1], y_high)
    x_bot_ss = strip_pad(switch.strips[2], y_high)
    x_bot_ts = strip_pad(short_n.strips[0], y_low)
    strip_pad(short_n.strips[1], y_low)
    x_node_ts = strip_pad(short_n.strips[2], y_low)
    for strip in (inv_n.strips[1], switch.strips[0]):
        box("Metal1", strip.left, strip.top, strip.right, y_band + Y_VSS)

    # trimb
    wire("Metal2", x_trimb, y_pad, x_trimb, y_band + Y_TRIMB)
    vias(x_trimb, y_band + Y_TRIMB, "Metal2", "Metal3")
    wire("Metal3", x_trimb, y_band + Y_TRIMB, x_cluster + 5600, y_band + Y_TRIMB)
    vias(x_cluster + 5600, y_band + Y_TRIMB, "Metal2", "Metal3")
    wire("Metal2", x_cluster + 5600, y_band + Y_GATE, x_cluster + 5600, y_band + Y_TRIMB)
    vias(x_cluster + 5600, y_band + Y_GATE, "Metal1", "Metal2")

    # sw and tg
    wire("Metal2", x_sw, y_pad, x_sw, y_high)
    wire("Metal2", x_tg, y_pad, x_tg, y_low)

    # bot, up to the bit's line
    wire("Metal2", x_bot_ss, y_high, x_bot, y_high)
    box("Metal2", x_bot - 100, y_low - 145, x_bot_ts + 100, y_low + 145)
    wire("Metal2", x_bot, y_pad, x_bot, Y_HOOK)
    vias(x_bot, Y_HOOK, "Metal2", "Metal3", across=True)
    x_line = line_x[(bit, "top", COLUMN_OF[bit])]
    wire("Metal3", x_bot, Y_HOOK, x_line, Y_HOOK)
    vias(x_line, Y_HOOK, "Metal3", "Metal4", across=True)

    # node, up to the band's upper edge strip
    wire("Metal2", x_node, y_pad, x_node, y_band + Y_NODE)
    vias(x_node, y_band + Y_NODE, "Metal2", "Metal3", across=True)
    wire("Metal3", x_node, y_band + Y_NODE, x_node_ts, y_band + Y_NODE)
    vias(x_node_ts, y_band + Y_NODE, "Metal2", "Metal3", across=True)
    wire("Metal2", x_node_ts, y_band + Y_NODE, x_node_ts, y_band + Y_NSTACK)
    vias(x_node_ts, y_band + Y_NSTACK, "Metal2", "Metal5")

    # trim
    wire("Metal2", x_cluster + 1050, y_band + Y_BUS[bit], x_cluster + 1050, y_band + Y_GATE)
    vias(x_cluster + 1050, y_band + Y_GATE, "Metal1", "Metal2")
    vias(x_cluster + 1050, y_band + Y_BUS[bit], "Metal2", "Metal3", across=True)
    wire("Metal3", LEFT - 2500, y_band + Y_BUS[bit], x_cluster + 1050, y_band + Y_BUS[bit])

    # ties
    well_tie(x_cluster + 5550, y_band + Y_VDD)
    Device("ptap1", "0.78u", "0.78u", 0, x_cluster + 5400, y_band + Y_VSS - 500)

# well, implant and rails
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

# vss shield on Metal4 under the trunk and the riser, from the ring, open
# only around the three drops
shield = pya.Region(pya.Box(RIGHT + RING, Y_TRUNK - 700, X_NODE + 700, Y_TRUNK + 700))
shield.insert(pya.Box(X_NODE - 400, Y_HOLD_IN - 400, X_NODE + 400, Y_CMP_IN + 400))
for y in (Y_HOLD_IN, Y_TRUNK, Y_CMP_IN):
    shield -= pya.Region(pya.Box(X_NODE - 500, y - 400, X_NODE + 500, y + 400))
top.shapes(layer["Metal4"]).insert(shield)

reset = Device("pmos", "30u", "0.13u", 3, XR + 10800, Y_TRUNK - 1170, rotate=True)
box("Metal1", X_NODE - 145, Y_TRUNK - 145, X_NODE + 145, Y_TRUNK + 145)
vias(X_NODE, Y_TRUNK, "Metal1", "Metal5", across=True)

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
# Rows from the vss rail up: mirror and second-stage input, the input pair
# in a well tied to the tail, then the tail source and the second-stage load.
# The pair is XM1 XM2 XM2 XM1 in one four-finger PCell (strips x, tail, m,
# tail, x) between two dummies tied to the tail. The mirror is XM3 XM4 on a
# shared source strip between two dummies tied to vss. Dummies have all
# terminals on one net, so LVS drops them and the schematic has none.
Y_MIRROR = BAND_BOTTOM + Y_VSS + 450        # mirror active bottom
Y_PAIR   = Y_CMP_IN + 510                  # pair active bottom
Y_TAIL   = Y_PAIR + 3310 + 1800 + 310       # tail source active bottom, a well apart

# mirror row
dummy_n1 = Device("nmos", "1.6u", "4u", 1, XR - 300, Y_MIRROR)
mirror = Device("nmos", "3.2u", "4u", 2, XR + 4880, Y_MIRROR)
dummy_n2 = Device("nmos", "1.6u", "4u", 1, XR + 14440, Y_MIRROR)
stage_two = Device("nmos", "0.27u", "0.5u", 1, XR + 19620, Y_MIRROR)
for strip in dummy_n1.strips + dummy_n2.strips + [mirror.strips[1], stage_two.strips[0]]:
    box("Metal1", strip.left, BAND_BOTTOM + Y_VSS, strip.right, strip.bottom)
y_bar = Y_MIRROR + 1600 + 330
gate_bar(mirror.gates, y_bar, ties=mirror.strips[:1])
gate_bar(dummy_n1.gates, y_bar, ties=dummy_n1.strips[1:])
gate_bar(dummy_n2.gates, y_bar, ties=dummy_n2.strips[:1])
gate_bar(stage_two.gates, Y_MIRROR + 300 + 330)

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


well_tie(XR + 6900, Y_PAIR + 500)
well_tie(XR - 600, Y_VDD_TOP)
well_tie(XR + 13300, Y_VDD_TOP)
# Substrate ties at both ends of the mirror row, so that every part of N+
# Activ has a tie within 20 um (LU.b): without the left one, the band's ties
# and the right one leave part of the left dummy 20.5 um away. The left tie
# sits under the vss rail, 0.35 um from the reset switch's well and from the
# dummy's active.
Device("ptap1", "0.78u", "0.78u", 0, XR - 1430, BAND_BOTTOM + Y_VSS - 390)
Device("ptap1", "0.78u", "0.78u", 0, XR + 21100, Y_MIRROR - 140)
box("Metal1", XR + 21240, BAND_BOTTOM + Y_VSS, XR + 21740, Y_MIRROR + 300)

# tail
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

# x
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
y_stage_two = Y_MIRROR + 630
vias(stage_two.gate_x(0) - 180, y_stage_two, "Metal1", "Metal2", across=True)
wire("Metal2", x_out, y_stage_two, stage_two.gate_x(0) - 180, y_stage_two)

# m
y_m = Y_PAIR + 1500
strip_pad(pair.strips[2], y_m)
vias(pair.strip_x(2), y_m, "Metal2", "Metal3", across=True)
x_diode = mirror.strip_x(0)
wire("Metal3", pair.strip_x(2), y_m, x_diode, y_m)
wire("Metal3", x_diode, y_m, x_diode, y_low)
strip_pad(mirror.strips[0], y_low)
vias(x_diode, y_low, "Metal2", "Metal3")

# cmp
X_EDGE = XR + 21800
for strip in load.strips[1::2]:
    strip_pad(strip, y_drain)
x_cmp = stage_two.strip_x(1)
wire("Metal2", load.strip_x(1), y_drain, x_cmp, y_drain)
strip_pad(stage_two.strips[1], Y_MIRROR + 150)
wire("Metal2", x_cmp, Y_MIRROR + 150, x_cmp, y_drain)
wire("Metal2", x_cmp, y_drain, X_EDGE, y_drain)

# vth
vias(pair.gate_x(3), y_vth, "Metal1", "Metal3", across=True)
wire("Metal3", pair.gate_x(3), y_vth, X_EDGE, y_vth)

# ------------------------------------------------------------------------------
# Middle node hold, below the reset switch
# ------------------------------------------------------------------------------
# NMOS row under the reset switch's well: the pair XMH1 (node) and XMH2
# (mid) take their gates from above, the rest from below. The PMOS row under
# it has its gates on top and its sources on a vdd rail below.
Y_HN = Y_HOLD_IN - 510                     # NMOS active tops
pair_node = Device("nmos", "0.3u", "4u", 1, XR + 1800, Y_HN - 300)
pair_mid = Device("nmos", "0.3u", "4u", 1, XR + 6980, Y_HN - 300)
hold_tail = Device("nmos", "1u", "1u", 1, XR + 12160, Y_HN - 1000)
hold_diode = Device("nmos", "1u", "1u", 1, XR + 14340, Y_HN - 1000)
hold_cap = Device("nmos", "2u", "2u", 1, XR + 16520, Y_HN - 2000)
hold_enable = Device("nmos", "0.5u", "0.13u", 1, XR + 19700, Y_HN - 500)
gate_bar(pair_node.gates, Y_HOLD_IN)
gate_bar(pair_mid.gates, Y_HOLD_IN)
vias(X_NODE, Y_HOLD_IN, "Metal1", "Metal5", across=True)
gate_bar(hold_tail.gates + hold_diode.gates, Y_HN - 1000 - 330, ties=hold_diode.strips[:1])
gate_bar(hold_cap.gates, Y_HN - 2000 - 330)
gate_bar(hold_enable.gates, Y_HN - 500 - 330)
Y_HOLD_VSS = Y_HN + 400
box("Metal1", hold_tail.strips[1].left, Y_HOLD_VSS - 150, XR + 21740, Y_HOLD_VSS + 150)
for strip in (hold_tail.strips[1], hold_diode.strips[1], hold_cap.strips[0], hold_cap.strips[1], hold_enable.strips[1]):
    box("Metal1", strip.left, strip.top, strip.right, Y_HOLD_VSS)
box("Metal1", XR + 21240, Y_HOLD_VSS, XR + 21740, BAND_BOTTOM + Y_VSS)
Device("ptap1", "0.78u", "0.78u", 0, XR + 21100, Y_HN - 1900)
box("Metal1", XR + 21240, Y_HN - 1800, XR + 21740, Y_HOLD_VSS)

y_hold_p = Y_HN - 2000 - 330 - 150 - 180 - 150 - 330     # PMOS active tops
load_diode = Device("pmos", "4u", "1u", 1, XR + 1200, y_hold_p - 4000)
load_out = Device("pmos", "4u", "1u", 1, XR + 3100, y_hold_p - 4000)
hold_bias = Device("pmos", "2u", "1u", 1, XR + 5500, y_hold_p - 2000)
pull_up = Device("pmos", "2u", "1u", 1, XR + 7400, y_hold_p - 2000)
follower = Device("pmos", "4u", "0.5u", 1, XR + 9300, y_hold_p - 4000)
y_hold_bar = y_hold_p + 330
gate_bar(load_diode.gates + load_out.gates, y_hold_bar, ties=load_diode.strips[:1])
gate_bar(hold_bias.gates + pull_up.gates, y_hold_bar)
gate_bar(follower.gates, y_hold_bar)
Y_HOLD_VDD = y_hold_p - 4000 - 500
box("Metal1", RIGHT + RING - 700, Y_HOLD_VDD - 150, XR + 11000, Y_HOLD_VDD + 150)
for strip in (load_diode.strips[1], load_out.strips[0], hold_bias.strips[0], pull_up.strips[0]):
    box("Metal1", strip.left, Y_HOLD_VDD, strip.right, strip.bottom)
box("NWell", XR - 1100, Y_HOLD_VDD - 450, XR + 11550, y_hold_p + 310)
box("pSD", XR + 1020, y_hold_p - 4300, XR + 10660, y_hold_p + 300)
well_tie(XR - 600, Y_HOLD_VDD)
well_tie(XR + 11050, Y_HOLD_VDD)

# reset switch well and vdd
y_reset_vdd = reset.strips[0].center().y
box("NWell", XR - 300, Y_TRUNK - 1480, XR + 11110, Y_TRUNK + 970)
well_tie(XR + 200, y_reset_vdd)
box("Metal1", RIGHT + RING - 700, y_reset_vdd - 130, reset.strips[0].left + 200, y_reset_vdd + 130)

# vdd spine on Metal3 between the ring and the devices
X_SPINE = RIGHT + RING - 550
wire("Metal3", X_SPINE, Y_HOLD_VDD, X_SPINE, Y_VDD_TOP)
for y in (Y_HOLD_VDD, BAND_BOTTOM + Y_VDD, y_reset_vdd, Y_VDD_TOP):
    vias(X_SPINE, y, "Metal1", "Metal3")

# mid
x_mid = follower.strip_x(1)
for y in (reset.strips[1].center().y, reset.strips[3].center().y):
    box("Metal1", x_mid - 170, y - 145, x_mid + 170, y + 145)
    vias(x_mid, y, "Metal1", "Metal3", across=True)
vias(x_mid, Y_HOLD_IN, "Metal1", "Metal3", across=True)
y_mid = y_hold_p - 1000
strip_pad(follower.strips[1], y_mid)
vias(x_mid, y_mid, "Metal2", "Metal3", across=True)
wire("Metal3", x_mid, y_mid, x_mid, reset.strips[3].center().y)
strip_pad(pull_up.strips[1], y_mid)
vias(pull_up.strip_x(1), y_mid, "Metal2", "Metal3", across=True)
wire("Metal3", pull_up.strip_x(1), y_mid, x_mid, y_mid)

# hold_s
y_hold_s = Y_HN - 150
for strip in (pair_node.strips[1], pair_mid.strips[0], hold_tail.strips[0]):
    strip_pad(strip, y_hold_s)
wire("Metal2", pair_node.strip_x(1), y_hold_s, hold_tail.strip_x(0), y_hold_s)

# hold_d
y_hold_d = y_hold_p - 1000
strip_pad(pair_node.strips[0], y_hold_s)
strip_pad(load_diode.strips[0], y_hold_d)
wire("Metal2", load_diode.strip_x(0), y_hold_d, load_diode.strip_x(0), y_hold_s)
wire("Metal2", load_diode.strip_x(0), y_hold_s, pair_node.strip_x(0), y_hold_s)

# hold_g
y_hold_g = Y_HN - 2300
strip_pad(load_out.strips[1], y_hold_d)
wire("Metal2", load_out.strip_x(1), y_hold_d, load_out.strip_x(1), y_hold_g)
box("Metal1", pair_mid.strips[1].left, y_hold_s - 900, pair_mid.strips[1].right, pair_mid.strips[1].bottom)
strip_pad(pair_mid.strips[1], y_hold_s - 900)
wire("Metal2", pair_mid.strip_x(1), y_hold_s - 900, pair_mid.strip_x(1), y_hold_g)
x_follower = follower.gate_x(0)
vias(x_follower, y_hold_bar, "Metal1", "Metal2")
x_cap = hold_cap.gate_x(0)
vias(x_cap, Y_HN - 2000 - 330, "Metal1", "Metal2")
wire("Metal2", load_out.strip_x(1), y_hold_g, x_cap, y_hold_g)
wire("Metal2", x_follower, y_hold_bar, x_follower, y_hold_g, 290)
wire("Metal2", x_cap, Y_HN - 2000 - 330, x_cap, y_hold_g, 290)

# nbias
strip_pad(hold_bias.strips[1], y_hold_d)
vias(hold_bias.strip_x(1), y_hold_d, "Metal2", "Metal4", across=True)
x_nbias = hold_tail.gate_x(0)
wire("Metal4", hold_bias.strip_x(1), y_hold_d, x_nbias, y_hold_d)
wire("Metal4", x_nbias, y_hold_d, x_nbias, Y_HN - 1330)
vias(x_nbias, Y_HN - 1330, "Metal1", "Metal4", across=True)

# hold_e
y_hold_e = y_hold_p - 3000
strip_pad(follower.strips[0], y_hold_e)
vias(follower.strip_x(0), y_hold_e, "Metal2", "Metal3", across=True)
x_enable = hold_enable.strip_x(0)
wire("Metal3", follower.strip_x(0), y_hold_e, x_enable, y_hold_e)
strip_pad(hold_enable.strips[0], Y_HN - 250)
vias(x_enable, Y_HN - 250, "Metal2", "Metal3")
wire("Metal3", x_enable, y_hold_e, x_enable, Y_HN - 250)

# reset_n: a vertical gate bar at the switch fingers' far ends
x_reset_gate = reset.active.right + 330
for gate in reset.gates:
    box("GatPoly", gate.right, gate.bottom, x_reset_gate, gate.top)
    box("Cont", x_reset_gate - 80, gate.center().y - 80, x_reset_gate + 80, gate.center().y + 80)
box("GatPoly", x_reset_gate - 150, reset.gates[0].bottom - 90, x_reset_gate + 150, reset.gates[-1].top + 90)
box("Metal1", x_reset_gate - 130, reset.gates[0].bottom - 50, x_reset_gate + 130, reset.gates[-1].top + 50)
y_reset = Y_TRUNK
vias(x_reset_gate, y_reset, "Metal1", "Metal2")
x_reset_drop = hold_enable.gate_x(0) + 750
wire("Metal2", x_reset_gate, y_reset, X_EDGE, y_reset)
wire("Metal2", x_reset_drop, y_reset, x_reset_drop, Y_HN - 830)
box("Metal1", hold_enable.gate_x(0), Y_HN - 960, x_reset_drop + 150, Y_HN - 700)
vias(x_reset_drop, Y_HN - 830, "Metal1", "Metal2")

# vbp
x_bias = pull_up.gate_x(0)
vias(x_bias, y_hold_bar, "Metal1", "Metal4", across=True)
vias(x_bias, Y_TAIL - 330, "Metal1", "Metal4", across=True)
wire("Metal4", x_bias, y_hold_bar, x_bias, Y_TAIL - 330)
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
label("reset_n", "Metal2", X_EDGE - 100, y_reset)

# ------------------------------------------------------------------------------
# Output and picture
# ------------------------------------------------------------------------------
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/core.gds")

view = pya.LayoutView()
view.load_layout("build/layout/core.gds", "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (50, 0), (67, 0), (36, 0)}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(node, props)
    node.next()

# block names on a layer of the picture only
cellview = view.cellview(0)
names = cellview.layout().layer(255, 0)
um = 0.001
for text, x, y in (("capacitor array", LEFT - 14000, unit_y(6)), ("switch band", LEFT - 14000, BAND_BOTTOM + 1000),
                   ("bits 4 2 0 1 3", LEFT - 14000, BAND_BOTTOM - 3000), ("comparator", X_EDGE + 600, Y_TAIL),
                   ("reset switch", X_EDGE + 600, Y_TRUNK - 1500), ("hold", X_EDGE + 600, y_hold_p - 2000)):
    cellview.cell.shapes(names).insert(pya.DText(text, pya.DTrans(pya.DVector(x * um, y * um))))
props = pya.LayerPropertiesNode()
props.source = "255/0"
view.insert_layer(view.end_layers(), props)
view.set_config("default-text-size", "3.5")
view.set_config("text-color", "#ffffff")
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.max_hier()
width, height = (X_EDGE + 16000 - (LEFT - 15000)) * um, top.dbbox().height() + 8
view.zoom_box(pya.DBox((LEFT - 15000) * um, -4, (X_EDGE + 16000) * um, -4 + max(height, width / 1.45)))
view.save_image("doc/plots/core_layout.png", 1600, 1100)
print("core: %.2f x %.2f um" % (top.dbbox().width(), top.dbbox().height()))
