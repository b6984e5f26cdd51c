# ==============================================================================
# core.py   Layout of the integrator and comparator core
# ==============================================================================
# Run from the project root as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
# It writes build/layout/core.gds and, from the same script, the picture
# doc/plots/core_layout.png.
import os

import pya

# ------------------------------------------------------------------------------
# Device sizes (copied from circuit/integrator.spice and circuit/comparator.spice)
# ------------------------------------------------------------------------------
# XMTN, XMTP, XMIN and XMIP are the same in every bit. A and B are the two
# halves of a stacked switch.
# name      type    w        l        ng
SIZES = {
    "XMRA":   ("pmos", "10u",   "0.13u", 1),
    "XMRB":   ("pmos", "20u",   "0.13u", 2),
    "XMHB":   ("pmos", "2u",    "1u",    1),
    "XMHE":   ("nmos", "0.5u",  "0.13u", 1),
    "XMHD":   ("nmos", "1u",    "1u",    1),
    "XMHT":   ("nmos", "1u",    "1u",    1),
    "XMH1":   ("nmos", "0.3u",  "4u",    1),
    "XMH2":   ("nmos", "0.3u",  "4u",    1),
    "XMH3":   ("pmos", "4u",    "1u",    1),
    "XMH4":   ("pmos", "4u",    "1u",    1),
    "XMHC":   ("nmos", "2u",    "2u",    1),
    "XMHP":   ("pmos", "2u",    "1u",    1),
    "XMHF":   ("pmos", "4u",    "0.5u",  1),
    "XMS4A":  ("nmos", "2.4u",  "0.13u", 1),
    "XMS4B":  ("nmos", "2.4u",  "0.13u", 1),
    "XMS3A":  ("nmos", "1.2u",  "0.13u", 1),
    "XMS3B":  ("nmos", "1.2u",  "0.13u", 1),
    "XMS2A":  ("nmos", "0.6u",  "0.13u", 1),
    "XMS2B":  ("nmos", "0.6u",  "0.13u", 1),
    "XMS1A":  ("nmos", "0.3u",  "0.13u", 1),
    "XMS1B":  ("nmos", "0.3u",  "0.13u", 1),
    "XMS0A":  ("nmos", "0.3u",  "0.13u", 1),
    "XMS0B":  ("nmos", "0.3u",  "0.13u", 1),
    "XMTNA":  ("nmos", "0.15u",  "0.13u", 1),
    "XMTNB":  ("nmos", "0.15u",  "0.13u", 1),
    "XMTP":   ("pmos", "0.15u",  "0.35u", 1),
    "XMSP":   ("pmos", "0.3u",  "0.13u", 1),
    "XMTU":   ("pmos", "0.15u", "2u",    1),
    "XMIN":   ("nmos", "0.3u",  "0.13u", 1),
    "XMIP":   ("pmos", "0.6u",  "0.13u", 1),
    "XMT":    ("pmos", "48u",   "1u",    6),
    "XM1":    ("pmos", "6u",    "0.4u",  2),
    "XM2":    ("pmos", "6u",    "0.4u",  2),
    "XM3":    ("nmos", "1.6u",  "4u",    1),
    "XM4":    ("nmos", "1.6u",  "4u",    1),
    "XM5":    ("nmos", "0.27u", "0.5u",  1),
    "XM6":    ("pmos", "12u",   "0.4u",  4),
}
UNIT = "3.95u"      # cap_cmim w and l of every unit

# ------------------------------------------------------------------------------
# Capacitor array map
# ------------------------------------------------------------------------------
# Top row first. Digits are trim bits, F a fixed unit, D a dummy. Bit 4 fills
# columns 2 and 5, bits 3 to 0 share columns 3 and 4, and every bit of two or
# more units is point-symmetric about the array centre. Each bit is one run of
# plates per column, joined on Metal5, so its Metal4 line stays short. Bit 0
# sits at the top of column 3 so that its mirror, a fixed unit on vss, ends
# column 4 and no vss plate or line lies among the low bits.
# The bits are kept in columns because every femtofarad of wiring on a switched
# bottom plate moves the trim span: a disabled bit's plate carries the node, so
# its coupling to vss or to an enabled bit adds to the node at code 16.
ARRAY = [
    "DD4034FD",
    "DF4134FF",
    "FF4234FF",
    "FF4234FF",
    "FF4324FF",
    "FF4324FF",
    "FF4314FD",
    "DF43F4FD",
]
PITCH       = 5500     # nm; TopMetal1 space of 1.64 um between plates of unlike nets
COLUMN_GAP  = 1600     # extra space between bit 4 and the low bits' columns
LINE_PITCH  = 1200     # Metal4 bottom-plate lines under one column

# ------------------------------------------------------------------------------
# Channels and wiring
# ------------------------------------------------------------------------------
# Two device rows and three channels of Metal3 tracks, one track per net. The
# comparator's tail, x, m and cmp stay out of the channels (see its section). Pins
# reach a channel above on Metal2 stubs and a channel below on Metal4 stubs;
# nets that use two channels are joined by Metal4 columns on the left. The
# node and the bottom plates use only the plates channel, where bits 3 to 0
# lie next to each other and to the node, nearest the switches.
BITS = range(5)
CHANNELS = {
    "plates": ["bot0", "bot1", "bot2", "bot3", "node", "bot4", "vth", "vss", "vdd"]
              + [f"sw{b}" for b in BITS] + [f"tg{b}" for b in BITS],
    "middle": (["reset_n"] + [f"trim{b}" for b in BITS] + [f"trimb{b}" for b in BITS]
               + ["vss", "vdd"]),
    "gates":  [f"trim{b}" for b in BITS] + ["vbp"],
}
TRACK_PITCH  = {"plates": 800, "middle": 500, "gates": 500}
COLUMNS      = [f"trim{b}" for b in BITS] + ["vss", "vdd"]
COLUMN_PITCH = 500

# Reset switch hold. It sits right of every other device, so its own nets reuse
# the tracks of nets that end further left and join on columns beside it. vbp
# reaches it on a track of the middle channel between quiet nets, from a column
# on the left, because its track in the gates channel runs beside m.
CHANNELS["plates"] += ["mid"]
CHANNELS["middle"].insert(CHANNELS["middle"].index("vss"), "vbp")
SHARED_TRACKS = {
    "plates": {"hold_e": "bot0", "nbias": "bot1", "hold_d": "bot2", "hold_g": "bot3"},
    "middle": {"hold_s": "trimb0", "hold_g": "trimb1", "hold_d": "trimb2", "nbias": "trimb3"},
}
COLUMNS += ["vbp"]
HOLD_COLUMNS = ["hold_d", "nbias", "hold_g"]

DEVICE_GAP   = 700
# The DRC deck adds nBuLay 1 um inside every NWell edge. The ntap1 PCell's own
# nBuLay must stay clear of that edge (NBL.a), so each well tie sits
# WELL_MARGIN inside the well's sides and TAP_INSET inside its top or bottom.
WELL_MARGIN  = 1400
TAP_INSET    = 1600
PORTS = ["node", "trim4", "trim3", "trim2", "trim1", "trim0", "reset_n", "vth", "cmp", "vbp",
         "vdd", "vss"]

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "NWell": (31, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(name, x, y, size=190):
    box(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
    return cell


def extent(cell, name, x, y):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    boxes = [p.bbox() for p in region.each()]
    return sorted((b.left + x, b.bottom + y, b.right + x, b.top + y) for b in boxes)


def finger(name):
    """Finger width in nm."""
    kind, w, l, ng = SIZES[name]
    return round(float(w[:-1]) * 1000 / ng)


# ------------------------------------------------------------------------------
# Pins, stubs and device helpers
# ------------------------------------------------------------------------------
# A pin is (net, x, y, stub layer). Stubs and tracks are drawn at the end,
# once every pin of a channel is known.
pins = {name: [] for name in CHANNELS}


def pin_up(x, y_end, net, channel):
    """Metal1 pad and Via1 above y_end; the Metal2 stub rises to the channel."""
    y_via = y_end + 195
    box("Metal1", x - 145, y_end - 10, x + 145, y_end + 340)
    via("Via1", x, y_via)
    box("Metal2", x - 100, y_via - 145, x + 100, y_via + 145)
    pins[channel].append((net, x, y_via, "Metal2"))


def pin_down(x, y_end, net, channel, metal1=True):
    """Pad below y_end with a Via1 to Via3 stack; the Metal4 stub drops to the channel."""
    y_via = y_end - 195 if metal1 else y_end
    if metal1:
        box("Metal1", x - 145, y_end + 10, x + 145, y_end - 340)
    via("Via1", x, y_via)
    box("Metal2", x - 100, y_via - 360, x + 100, y_via + 360)
    via("Via2", x, y_via)
    box("Metal3", x - 145, y_via - 250, x + 145, y_via + 250)
    via("Via3", x, y_via)
    box("Metal4", x - 100, y_via - 145, x + 100, y_via + 145)
    pins[channel].append((net, x, y_via, "Metal4"))


def gate_contact(gates, edge, side):
    """Poly bar joining the fingers beyond the gate ends, its contact and Metal1 pad."""
    left, right = gates[0][0], gates[-1][2]
    centre = (left + right) // 2
    left, right = min(left, centre - 150), max(right, centre + 150)
    for g in gates:
        box("GatPoly", g[0], edge, g[2], edge + side * 560)
    box("GatPoly", left, edge + side * 260, right, edge + side * 560)
    via("Cont", centre, edge + side * 410, 160)
    box("Metal1", centre - 145, edge + side * 280, centre + 145, edge + side * 1000)
    return centre, edge + side * 855


def transistor(name, x, y, drain, gate, source, above, below, flip=False, width=None, top=None):
    """One PCell. Source and drain go up and the gate down, or the reverse with flip.

    With top given, the active area ends at top instead of starting at y.
    """
    kind, w, l, ng = SIZES[name]
    if width:
        w, ng = width, 1
    if top is not None:
        y = top - max(round(float(w[:-1]) * 1000 / ng), 300)
    cell = place(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)
    strips = extent(cell, "Metal1", x, y)
    gates = extent(cell, "GatPoly", x, y)
    for index, strip in enumerate(strips):
        net = drain if index % 2 else source
        centre = (strip[0] + strip[2]) // 2
        if flip:
            pin_down(centre, strip[1], net, below)
        else:
            pin_up(centre, strip[3], net, above)
    if flip:
        centre, y_via = gate_contact(gates, max(g[3] for g in gates), 1)
        via("Via1", centre, y_via)
        box("Metal2", centre - 100, y_via - 145, centre + 100, y_via + 145)
        pins[above].append((gate, centre, y_via, "Metal2"))
    else:
        centre, y_via = gate_contact(gates, min(g[1] for g in gates), -1)
        pin_down(centre, y_via, gate, below, metal1=False)
    active = extent(cell, "Activ", x, y)
    return max(a[2] for a in active) + DEVICE_GAP, max(a[3] for a in active)


def stack(name_a, name_b, x, y, first, gate, last, above, below, top=None, middle_net=None):
    """Two equal series devices as one two-finger PCell; the middle strip is their shared node."""
    kind, w, l, ng = SIZES[name_a]
    assert SIZES[name_b] == SIZES[name_a] and ng == 1
    if top is not None:
        y = top - max(round(float(w[:-1]) * 1000), 300)
    cell = place(kind, {"w": "%gu" % (2 * float(w[:-1])), "l": l, "ng": "2"}, x, y)
    strips = extent(cell, "Metal1", x, y)
    # the middle strip is too short for Metal1 area (M1.d) on narrow fingers
    middle = strips[1]
    if middle_net:
        pin_up((middle[0] + middle[2]) // 2, middle[3], middle_net, above)
    else:
        box("Metal1", middle[0], middle[1], middle[2], middle[3] + 340)
    for strip, net in zip((strips[0], strips[2]), (first, last)):
        pin_up((strip[0] + strip[2]) // 2, strip[3], net, above)
    gates = extent(cell, "GatPoly", x, y)
    centre, y_via = gate_contact(gates, min(g[1] for g in gates), -1)
    pin_down(centre, y_via, gate, below, metal1=False)
    return max(a[2] for a in extent(cell, "Activ", x, y)) + DEVICE_GAP


def tap(kind, x, y, net, channel, down=False):
    """Well or substrate tie with its own pad."""
    size = "1u" if kind == "ntap1" else "0.78u"
    cell = place(kind, {"w": size, "l": size}, x, y)
    metal = extent(cell, "Metal1", x, y)[0]
    centre = (metal[0] + metal[2]) // 2
    if down:
        pin_down(centre, metal[1], net, channel)
    else:
        pin_up(centre, metal[3], net, channel)
    return max(a[2] for a in extent(cell, "Activ", x, y)) + DEVICE_GAP


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
def channel_height(name):
    return (len(CHANNELS[name]) - 1) * TRACK_PITCH[name]


# The comparator hangs from the upper row's top edge: the pair, four bars,
# then the mirror and the second stage's input with their vss strap.
BAR_PITCH = 600
COMPARATOR_DEPTH = (finger("XM1") + 4 * BAR_PITCH + 1400
                    + max(finger(name) for name in ("XM3", "XM4", "XM5")) + 1400)
UPPER_HEIGHT = max([finger(name) for name in SIZES
                    if name.startswith(("XMR", "XMS", "XMTN", "XMTP", "XM1", "XM2", "XMT", "XM6"))]
                   + [COMPARATOR_DEPTH])
LOWER_HEIGHT = max(finger(name) for name in ("XMIN", "XMIP"))
X_ROWS   = 500 + len(COLUMNS) * COLUMN_PITCH + 1500
Y_GATES  = 500
Y_LOWER  = Y_GATES + channel_height("gates") + 2100
Y_MIDDLE = Y_LOWER + LOWER_HEIGHT + 1100
Y_UPPER  = Y_MIDDLE + channel_height("middle") + 2100
Y_PLATES = Y_UPPER + UPPER_HEIGHT + 1100
Y_DROP   = Y_PLATES + channel_height("plates") + 900
Y_ARRAY  = Y_DROP + 1400
X_ARRAY  = X_ROWS + 600
BASE = {"gates": Y_GATES, "middle": Y_MIDDLE, "plates": Y_PLATES}


def track_y(channel, net):
    net = SHARED_TRACKS.get(channel, {}).get(net, net)
    return BASE[channel] + CHANNELS[channel].index(net) * TRACK_PITCH[channel]


def column_x(net):
    if net in HOLD_COLUMNS:
        return X_RIGHT + (1 + HOLD_COLUMNS.index(net)) * COLUMN_PITCH
    return 500 + COLUMNS.index(net) * COLUMN_PITCH


# ------------------------------------------------------------------------------
# Upper row: trim switches, reset switch
# ------------------------------------------------------------------------------
# The devices hang from the row's top edge, so the stubs of the node and the
# bottom plates stay short and the long stubs are the gates' and the pair's.
Y_TOP = Y_UPPER + UPPER_HEIGHT
upper = {"above": "plates", "below": "middle", "top": Y_TOP}
x = tap("ptap1", X_ROWS, Y_TOP - 780, "vss", "plates")
for bit in BITS:
    x = stack(f"XMS{bit}A", f"XMS{bit}B", x, Y_UPPER, f"bot{bit}", f"trim{bit}", "vss", **upper,
              middle_net=f"sw{bit}")
    x = stack("XMTNA", "XMTNB", x, Y_UPPER, f"bot{bit}", f"trimb{bit}", "node", **upper,
              middle_net=f"tg{bit}")
    if bit in (2, 4):
        x = tap("ptap1", x, Y_TOP - 780, "vss", "plates")

# vdd well
x += WELL_MARGIN
well_left = x - WELL_MARGIN
x = tap("ntap1", x, Y_TOP + 400 - TAP_INSET - 1000, "vdd", "plates")
for bit in BITS:
    x = transistor("XMTP", x, Y_UPPER, f"bot{bit}", f"trim{bit}", "node", **upper)[0]
for bit in BITS:
    x = transistor("XMSP", x, Y_UPPER, f"sw{bit}", f"trim{bit}", "vdd", **upper)[0]
for bit in BITS:
    x = transistor("XMTU", x, Y_UPPER, f"tg{bit}", f"trimb{bit}", "vdd", **upper)[0]
x = tap("ntap1", x, Y_TOP + 400 - TAP_INSET - 1000, "vdd", "plates")
x = transistor("XMRA", x, Y_UPPER, "mid", "reset_n", "vdd", **upper)[0]
x = transistor("XMRB", x, Y_UPPER, "node", "reset_n", "mid", **upper)[0]
x = tap("ntap1", x, Y_TOP + 400 - TAP_INSET - 1000, "vdd", "plates") - DEVICE_GAP
box("NWell", well_left, Y_UPPER - 400, x + WELL_MARGIN, Y_TOP + 400)

# ------------------------------------------------------------------------------
# Comparator, right of the upper row
# ------------------------------------------------------------------------------
# The pair's fingers run A B B A from the top edge, gates up to the node and
# vth tracks. Under them four Metal2 bars (tail, x, m, cmp) take Metal1 stubs
# from the strips above and below, so x, m and tail never enter a channel.
# The mirror and XM5 sit under the bars, XMT and XM6 in a vdd well to the
# right, with the tail and cmp bars running across to them.
bars = {}
BAR_NETS = ["tail", "x", "m", "cmp"]
stubs = []
pair_bottom = Y_TOP - finger("XM1")


def bar_y(net):
    return pair_bottom - BAR_PITCH * (BAR_NETS.index(net) + 1)


def to_bar(x_stub, y_from, net):
    """Metal1 stub from y_from to the net's bar, with a Via1 and a Metal2 landing."""
    y_bar = bar_y(net)
    low_y, high_y = min(y_from, y_bar - 145), max(y_from, y_bar + 145)
    for other_x, other_low, other_high, other_net in stubs:
        assert (other_net == net or abs(other_x - x_stub) >= 470 or other_high < low_y - 200
                or other_low > high_y + 200), "stub of %s meets %s at x %d" % (net, other_net, x_stub)
    # a stub that overlaps one of its own net shares that stub's via
    shared = any(other_net == net and abs(other_x - x_stub) < 400 and other_low <= y_bar <= other_high
                 for other_x, other_low, other_high, other_net in stubs)
    stubs.append((x_stub, low_y, high_y, net))
    box("Metal1", x_stub - 145, low_y, x_stub + 145, high_y)
    if not shared:
        via("Via1", x_stub, y_bar)
    low, high = bars.get(net, (x_stub, x_stub))
    bars[net] = (min(low, x_stub), max(high, x_stub))


def comparator_device(name, x, top, nets, gate, gate_side, width=None):
    """One PCell hanging from top; nets lists the strip nets left to right.

    A strip net in BAR_NETS gets a stub to its bar; vdd goes up to the plates
    channel, vss down to the middle channel. gate is a bar net, or a channel
    pin (net, channel) reached on Metal4.
    """
    kind, w, l, ng = SIZES[name]
    if width:
        w, ng = width, 1
    y = top - max(round(float(w[:-1]) * 1000 / ng), 300)
    cell = place(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)
    strips = extent(cell, "Metal1", x, y)
    assert len(strips) == len(nets)
    for strip, net in zip(strips, nets):
        centre = (strip[0] + strip[2]) // 2
        if net in BAR_NETS:
            to_bar(centre, strip[3] if bar_y(net) > strip[3] else strip[1], net)
        elif net == "vdd":
            pin_up(centre, strip[3], net, "plates")
        else:
            pin_down(centre, strip[1], net, "middle")
    gates = extent(cell, "GatPoly", x, y)
    if gate_side > 0:
        centre, y_pad = gate_contact(gates, max(g[3] for g in gates), 1)
    else:
        centre, y_pad = gate_contact(gates, min(g[1] for g in gates), -1)
    if gate in BAR_NETS:
        to_bar(centre, y_pad, gate)
    elif gate_side > 0:
        via("Via1", centre, y_pad)
        box("Metal2", centre - 100, y_pad - 145, centre + 100, y_pad + 145)
        pins[gate[1]].append((gate[0], centre, y_pad, "Metal2"))
    else:
        pin_down(centre, y_pad, gate[0], gate[1], metal1=False)
    active = extent(cell, "Activ", x, y)
    return max(a[2] for a in active) + DEVICE_GAP


# pair well tied to the tail
assert SIZES["XM1"] == SIZES["XM2"] and SIZES["XM1"][3] % 2 == 0
x += 2 * WELL_MARGIN + 2000
well_left = x - WELL_MARGIN
x_pair_start = x
tap_y = pair_bottom - 1000 + TAP_INSET


def tail_tap(x):
    cell = place("ntap1", {"w": "1u", "l": "1u"}, x, tap_y)
    metal = extent(cell, "Metal1", x, tap_y)[0]
    to_bar((metal[0] + metal[2]) // 2, metal[1], "tail")
    return max(a[2] for a in extent(cell, "Activ", x, tap_y)) + DEVICE_GAP


x = tail_tap(x)
for name in ["XM1", "XM2", "XM2", "XM1"] * (SIZES["XM1"][3] // 2):
    gate, drain = ("vth", "x") if name == "XM1" else ("node", "m")
    x = comparator_device(name, x, Y_TOP, ["tail", drain], (gate, "plates"), 1,
                          width="%gu" % (finger(name) / 1000))
x = tail_tap(x) - DEVICE_GAP
box("NWell", well_left, pair_bottom - 1000, x + WELL_MARGIN, Y_TOP + 400)
x_pair_end = x + WELL_MARGIN

# mirror and second-stage input under the bars
lower_top = bar_y("cmp") - 1400
x = x_pair_start
x = tap("ptap1", x, lower_top - 780, "vss", "middle", down=True)
x = comparator_device("XM3", x, lower_top, ["vss", "m"], "m", 1)
x = comparator_device("XM4", x, lower_top, ["vss", "x"], "m", 1)
x = comparator_device("XM5", x, lower_top, ["vss", "cmp"], "x", 1)
x = tap("ptap1", x, lower_top - 780, "vss", "middle", down=True)
x_comparator_end = max(x, x_pair_end)

# tail current source and second-stage load in a vdd well of their own
x = x_comparator_end + 2 * WELL_MARGIN + 2000
well_left = x - WELL_MARGIN
x = tap("ntap1", x, Y_TOP + 400 - TAP_INSET - 1000, "vdd", "plates")
x = comparator_device("XMT", x, Y_TOP, (["vdd", "tail"] * SIZES["XMT"][3])[:SIZES["XMT"][3] + 1],
                      ("vbp", "gates"), -1)
x = comparator_device("XM6", x, Y_TOP, (["vdd", "cmp"] * SIZES["XM6"][3])[:SIZES["XM6"][3] + 1],
                      ("vbp", "gates"), -1)
x = tap("ntap1", x, Y_TOP + 400 - TAP_INSET - 1000, "vdd", "plates") - DEVICE_GAP
box("NWell", well_left, Y_TOP - max(finger("XMT"), finger("XM6")) - 1000, x + WELL_MARGIN,
    Y_TOP + 400)
X_RIGHT = x + WELL_MARGIN + 1000

for net, (low, high) in bars.items():
    box("Metal2", low - 145, bar_y(net) - 145, high + 145, bar_y(net) + 145)

# cmp leaves the core from the right end of its bar
x_cmp = bars["cmp"][1]
via("Via2", x_cmp, bar_y("cmp"))
box("Metal3", x_cmp - 200, bar_y("cmp") - 200, x_cmp + 200, bar_y("cmp") + 200)

# ------------------------------------------------------------------------------
# Lower row: trim inverters
# ------------------------------------------------------------------------------
lower = {"above": "middle", "below": "gates"}
x = tap("ptap1", X_ROWS, Y_LOWER, "vss", "middle")
for bit in BITS:
    x = transistor("XMIN", x, Y_LOWER, f"trimb{bit}", f"trim{bit}", "vss", **lower)[0]
x = tap("ptap1", x, Y_LOWER, "vss", "middle")

x += WELL_MARGIN
well_left = x - WELL_MARGIN
x = tap("ntap1", x, Y_LOWER - 400 + TAP_INSET, "vdd", "middle")
for bit in BITS:
    x = transistor("XMIP", x, Y_LOWER, f"trimb{bit}", f"trim{bit}", "vdd", **lower)[0]
x = tap("ntap1", x, Y_LOWER - 400 + TAP_INSET, "vdd", "middle") - DEVICE_GAP
box("NWell", well_left, Y_LOWER - 400, x + WELL_MARGIN, Y_LOWER + LOWER_HEIGHT + 400)

# ------------------------------------------------------------------------------
# Reset switch hold, upper row right of the comparator's columns
# ------------------------------------------------------------------------------
# Placed here so that the input pair keeps its place over the mirror and the
# comparator's inner wires keep their length.
x = X_RIGHT + len(HOLD_COLUMNS) * COLUMN_PITCH + 2 * WELL_MARGIN
well_left = x - WELL_MARGIN
x = tap("ntap1", x, Y_TOP + 400 - TAP_INSET - 1000, "vdd", "plates")
x = transistor("XMHB", x, Y_UPPER, "nbias", "vbp", "vdd", **upper)[0]
x = transistor("XMHP", x, Y_UPPER, "mid", "vbp", "vdd", **upper)[0]
x = transistor("XMH3", x, Y_UPPER, "hold_d", "hold_d", "vdd", **upper)[0]
x = transistor("XMH4", x, Y_UPPER, "hold_g", "hold_d", "vdd", **upper)[0]
x = transistor("XMHF", x, Y_UPPER, "hold_e", "hold_g", "mid", **upper)[0]
x = tap("ntap1", x, Y_TOP + 400 - TAP_INSET - 1000, "vdd", "plates") - DEVICE_GAP
box("NWell", well_left, Y_UPPER - 400, x + WELL_MARGIN, Y_TOP + 400)

x += 2 * WELL_MARGIN
x = tap("ptap1", x, Y_TOP - 780, "vss", "plates")
x = transistor("XMHE", x, Y_UPPER, "hold_e", "reset_n", "vss", **upper)[0]
x = transistor("XMHD", x, Y_UPPER, "nbias", "nbias", "vss", **upper)[0]
x = transistor("XMHT", x, Y_UPPER, "hold_s", "nbias", "vss", flip=True, **upper)[0]
x = transistor("XMH1", x, Y_UPPER, "hold_d", "node", "hold_s", flip=True, **upper)[0]
x = transistor("XMH2", x, Y_UPPER, "hold_g", "mid", "hold_s", flip=True, **upper)[0]
x = transistor("XMHC", x, Y_UPPER, "vss", "hold_g", "vss", **upper)[0]
x = tap("ptap1", x, Y_TOP - 780, "vss", "plates")

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
unit_nets = {"F": "vss", "D": "vss"}
unit_nets.update({str(b): f"bot{b}" for b in BITS})
grid = list(reversed(ARRAY))
unit_size = int(float(UNIT[:-1]) * 1000)
half = unit_size // 2
for bit, count in zip(BITS, (1, 2, 4, 8, 16)):
    assert "".join(ARRAY).count(str(bit)) == count
assert "".join(ARRAY).count("F") == 26 and "".join(ARRAY).count("D") == 7


def unit_x(col):
    return X_ARRAY + col * PITCH + COLUMN_GAP * ((col >= 3) + (col >= 5))


def unit_y(row):
    return Y_ARRAY + row * PITCH


for row in range(8):
    for col in range(8):
        place("cmim", {"w": UNIT, "l": UNIT}, unit_x(col), unit_y(row))

# bottom plates: plates of one net that touch in a column are joined on Metal5,
# and the lowest plate of each such run takes a Via4 onto the net's Metal4 line
for col in range(8):
    nets = []
    for row in range(8):
        if unit_nets[grid[row][col]] not in nets:
            nets.append(unit_nets[grid[row][col]])
    for index, net in enumerate(nets):
        x_line = unit_x(col) - 300 + index * LINE_PITCH
        rows = [row for row in range(8) if unit_nets[grid[row][col]] == net]
        for row in rows:
            if row - 1 in rows:
                box("Metal5", unit_x(col) - 600, unit_y(row) - 1000, unit_x(col) + unit_size + 600,
                    unit_y(row) - 500)
            else:
                via("Via4", x_line, unit_y(row) - 405)
        y_top = unit_y(max(row for row in rows if row - 1 not in rows)) - 405 + 145
        pins["plates"].append((net, x_line, y_top, "Metal4"))

# top plates of the active units joined on TopMetal1
active = [[grid[row][col] != "D" for col in range(8)] for row in range(8)]
for row in range(8):
    for col in range(8):
        if not active[row][col]:
            continue
        x0, y0 = unit_x(col) + half, unit_y(row) + half
        if col < 7 and active[row][col + 1]:
            box("TopMetal1", x0, y0 - 1000, unit_x(col + 1) + half, y0 + 1000)
        if row < 7 and active[row + 1][col]:
            box("TopMetal1", x0 - 1000, y0, x0 + 1000, unit_y(row + 1) + half)

# dummies: top plate to its own bottom plate through a TopVia1 outside the MIM
for row in range(8):
    for col in range(8):
        if active[row][col]:
            continue
        x0, y0 = unit_x(col), unit_y(row)
        if row == 7 and 0 < col < 7:
            y_via = y0 + unit_size + 1250
            box("Metal5", x0 + half - 600, y0 + unit_size, x0 + half + 600, y_via + 650)
            box("TopMetal1", x0 + half - 1000, y0 + half, x0 + half + 1000, y_via + 650)
            via("TopVia1", x0 + half, y_via, 420)
        else:
            side = -1 if col == 0 else 1
            edge = x0 if col == 0 else x0 + unit_size
            x_via = edge + side * 1250
            box("Metal5", edge, y0 + half - 600, x_via + side * 650, y0 + half + 600)
            box("TopMetal1", x0 + half, y0 + half - 1000, x_via + side * 650, y0 + half + 1000)
            via("TopVia1", x_via, y0 + half, 420)

# node: TopMetal1 from the bottom units of columns 4 and 5 down to a TopVia1,
# Via4 and a Metal4 drop onto the node track, between the two columns' lines
x_drop = (unit_x(4) + 3300 + unit_x(5) - 300) // 2
box("TopMetal1", unit_x(4) + 2000, Y_DROP - 1000, unit_x(5) + 2000, unit_y(0) + half)
via("TopVia1", x_drop, Y_DROP, 420)
box("Metal5", x_drop - 500, Y_DROP - 500, x_drop + 500, Y_DROP + 500)
via("Via4", x_drop, Y_DROP)
box("Metal4", x_drop - 145, Y_DROP - 145, x_drop + 145, Y_DROP + 145)
pins["plates"].append(("node", x_drop, Y_DROP, "Metal4"))

# node floor: Metal3 under the trim columns, so the trim plates face the node
# instead of the substrate. A disabled bit then adds nothing through its plate,
# where a plate over bare substrate adds its whole parasitic. The floor is slit
# under every Metal4 line, because a line on the floor would weight its bit by
# the line's length rather than by its units.
floor_bottom = unit_y(0) - 600
floor = pya.Region(pya.Box(unit_x(2) - 600, floor_bottom,
                           unit_x(5) + unit_size + 600, unit_y(7) + unit_size + 600))
for net, x_line, y_top, metal in pins["plates"]:
    if metal == "Metal4" and unit_x(2) - 600 < x_line < unit_x(6) - 600:
        floor -= pya.Region(pya.Box(x_line - 400, floor_bottom, x_line + 400, y_top + 400))
top.shapes(layer["Metal3"]).insert(floor)
box("Metal4", x_drop - 100, Y_DROP, x_drop + 100, floor_bottom + 345)
via("Via3", x_drop, floor_bottom + 200)

# ------------------------------------------------------------------------------
# Stubs, tracks and columns
# ------------------------------------------------------------------------------
spans = {}
for channel, entries in pins.items():
    for net, x_pin, y_pin, metal in entries:
        y_track = track_y(channel, net)
        box(metal, x_pin - 100, min(y_pin, y_track) - 145, x_pin + 100, max(y_pin, y_track) + 145)
        via("Via2" if metal == "Metal2" else "Via3", x_pin, y_track)
        low_x, high_x = spans.get((channel, net), (x_pin, x_pin))
        spans[(channel, net)] = (min(low_x, x_pin), max(high_x, x_pin))

column_span = {}
for (channel, net), (low_x, high_x) in spans.items():
    y_track = track_y(channel, net)
    if net in COLUMNS + HOLD_COLUMNS:
        via("Via3", column_x(net), y_track)
        low_x, high_x = min(low_x, column_x(net)), max(high_x, column_x(net))
        y_low, y_high = column_span.get(net, (y_track, y_track))
        column_span[net] = (min(y_low, y_track), max(y_high, y_track))
    high_x = max(high_x, low_x + 400)
    box("Metal3", low_x - 300, y_track - 100, high_x + 300, y_track + 100)
    spans[(channel, net)] = (low_x, high_x)

for net, (y_low, y_high) in column_span.items():
    box("Metal4", column_x(net) - 100, y_low - 145, column_x(net) + 100, y_high + 145)

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
for net in PORTS:
    if net == "node":
        x_label, y_label, metal = x_drop, Y_DROP, "TopMetal1"
    elif net == "cmp":
        x_label, y_label, metal = x_cmp, bar_y("cmp"), "Metal3"
    else:
        channel = next(c for c in ("middle", "gates", "plates") if (c, net) in spans)
        x_label, y_label, metal = spans[(channel, net)][0] - 200, track_y(channel, net), "Metal3"
    via(metal + ".pin", x_label, y_label, 200)
    top.shapes(layer[metal + ".text"]).insert(pya.Text(net, pya.Trans(x_label, y_label)))

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/core.gds")

# picture for the datasheet, made by this same script
view = pya.LayoutView()
view.load_layout("build/layout/core.gds", "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/plots/core_layout.png", 400, 600)
print("core: %.2f x %.2f um" % (top.dbbox().width(), top.dbbox().height()))
