# ------------------------------------------------------------------------------
# wt_core.py    Layout of the class-C core
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
from draw import Box, Canvas, Column, Inverter, Mos, ptap, ntap, um

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = draw.schematic(os.path.join(ROOT, "ip", "wt_core.sp"))


def size(*names):
    """Sizes of one device, or of devices drawn alike, from the schematic."""
    first = SIZES[names[0]]
    for name in names[1:]:
        assert SIZES[name] == first, f"{name} differs from {names[0]}"
    return first


def mos(name):
    device = SIZES[name]
    return device["w"], device["l"], device.get("ng", 1)


def bent_length(device):
    """Segment length of a once-bent rppd whose total matches the schematic.

    The kit's model counts two segments and the bend, 2/kappa (w + 6 nm) plus
    the poly space of 0.18 um, so each segment is a little under half.
    """
    return (device["l"] - (2 / 1.85 * (device["w"] + 0.006) + 0.18)) / 2

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# The pair row sits on the axis x = 0 with the gate caps to either side and the
# tank buses above it. The tank buses and the gate bars swap heights at the
# axis, so lp and ln, and gp and gn, carry equal wiring. The tail mirror and
# the tail cap follow below, with the pre-bias switch, V-to-I, pre-bias and
# pMOS turn-around down the left and the pulse logic to the right. A channel
# under the tail cap carries vg, the pulses and the supplies across, and the
# loop filter fills the bottom, with xcg on the left, the delay cap over xcc on
# the right, and the bypass switch and the series resistor in the pocket
# between them, where vc, win and winb are labelled.

UNIT_GAP = 0.6

PAIR = size("xm1", "xm2")
PAIR_UNIT = dict(w=PAIR["w"] / 2, l=PAIR["l"], ng=PAIR["ng"] // 2)
PAIR_DUMMY = dict(w=2 * PAIR["w"] / PAIR["ng"], l=PAIR["l"], ng=2)
assert PAIR["ng"] % 2 == 0
LOW_GATE_Y = (4.0, 4.4)
HIGH_GATE_Y = (5.4, 5.8)
DRAIN_STRAP_Y = (1.6, 2.8)
TAIL_STACK_Y = (-3.0, -0.2)
PAIR_TIE_Y = -5.0
LOW_BUS_Y = (8.5, 11.5)
HIGH_BUS_Y = (15.0, 18.0)
PORT_TOP = 22.0
BUS_END = 56.0                                  # outer edge of the bus risers
CROSS_HALF = 0.82                               # half width of the ln jog at the axis
CROSS_PAD = 4.9                                 # outer edge of the lp underpass
CROSS_LOW_TOP = 13.2                            # lp pads, TM1.b from the xm2 risers
CROSS_HIGH_BOTTOM = 13.3
CROSS_UNDER_Y = (11.8, 14.75)
DRAIN_TAPS = (5, 13, 21)                        # drain strips that rise to a bus

GATE_CAP = size("xcc1", "xcc2")["w"]
RB = size("xrb1", "xrb2")
assert GATE_CAP == SIZES["xcc1"]["l"]
GATE_CAP_X = 41.0                               # axis to the inner MIM edge
GATE_CAP_Y = -23.0
ISLAND_X = (38.3, 39.9)                         # gate landing, each side
ISLAND_Y = (2.0, 5.8)
RB_X = 38.85                                    # inner edge of the Rb body
RB_Y = -14.5

# 22 units of xmt and 4 of xmr, all alike, in four centred rows. Rows 0 and 1
# share one nref gate bar, as do rows 2 and 3, and the top row's sources use
# the pair's tie, so the four rows fit between that tie and the tail cap.
MIRROR_ROWS = (6, 7, 7, 6)                      # units a row, bottom up
REFERENCE_UNITS = ((1, 2), (1, 4), (2, 2), (2, 4))
MIRROR_UNIT = dict(w=SIZES["xmr"]["w"] / len(REFERENCE_UNITS), l=SIZES["xmr"]["l"],
                   ng=SIZES["xmr"]["ng"] // len(REFERENCE_UNITS))
TAIL_UNITS = sum(MIRROR_ROWS) - len(REFERENCE_UNITS)
assert SIZES["xmr"]["ng"] % len(REFERENCE_UNITS) == 0
assert SIZES["xmt"] == dict(w=TAIL_UNITS * MIRROR_UNIT["w"], l=MIRROR_UNIT["l"], ng=TAIL_UNITS * MIRROR_UNIT["ng"])
NREF_X = (-36.4, -35.8)
VSS_SPINE_X = 37.0

TAIL_CAP = SIZES["xct"]["w"]
assert TAIL_CAP == SIZES["xct"]["l"]
TAIL_CAP_Y = -84.0
TAIL_STRAPS = (-25.0, 0.0, 25.0)                # centres of the tail straps
TAIL_STRAP_WIDTH = 10.0

VG_RISER_X = 39.1
PULSE_X = (-40.6, -40.0)                        # pulse riser from the pre-bias switch
VDD_RISER_X = (-82.6, -82.0)

# channel under the tail cap, top to bottom
VDD_LINE = (-86.0, -85.4)
PULSE_LINE = (-86.8, -86.4)
PULSEB_LINE = (-87.6, -87.2)
VG_LINE = (-89.2, -88.2)
VSS_LINE = (-90.6, -89.8)
CORE_LEFT = -86.0

MIM_AREA = 5625.0                               # largest MIM of one device, MIM.g
LOOP_CAP = SIZES["xcg"]["w"] / 2               # xcg as four cells
assert SIZES["xcg"]["w"] == SIZES["xcg"]["l"] and LOOP_CAP ** 2 <= MIM_AREA
LOOP_CAP_X = -85.4
LOOP_CAP_TOP = -93.0
LOOP_CAP_RIGHT = LOOP_CAP_X + 2 * LOOP_CAP + 1.2
VG_DROPS = (-40.0, 14.0)                        # vg risers from the xcg plate
FILTER_CAP = SIZES["xcc"]["w"]
assert FILTER_CAP == SIZES["xcc"]["l"] and FILTER_CAP ** 2 <= MIM_AREA
FILTER_CAP_X = LOOP_CAP_RIGHT + 1.7             # TM1.b from the xcg plate
DELAY_CAP = SIZES["xcd"]["w"]
assert DELAY_CAP == SIZES["xcd"]["l"]
DELAY_CAP_X = FILTER_CAP_X + FILTER_CAP - DELAY_CAP
FILTER_CAP_TOP = LOOP_CAP_TOP - DELAY_CAP - 2.0
assert FILTER_CAP_TOP - FILTER_CAP >= LOOP_CAP_TOP - 2 * LOOP_CAP - 1.2

# loop filter pocket, between the xcg plate and the delay cap
SEGMENT = size("xrz1", "xrz2", "xrz3", "xrz4")
SEGMENT_X = (20.2, 22.2, 24.2, 26.2)            # xrz4 to xrz1, left edge of each body
SEGMENT_TOP = -106.5
BYPASS_TOP = -93.0                              # top of both bypass devices
BYPASS_P_X = 21.2
BYPASS_N_X = 23.8
BYPASS_VG_X = (20.2, 20.7)                      # vg riser on Metal3
BYPASS_VC_X = (27.0, 27.6)                      # vc riser on Metal3
BYPASS_VDD_X = (22.0, 22.8)                     # vdd drop on Metal5
BYPASS_VSS_X = (25.1, 25.9)                     # vss drop on Metal2
assert LOOP_CAP_RIGHT + 0.6 < BYPASS_VG_X[0] and BYPASS_VC_X[1] < DELAY_CAP_X - 0.6
assert SEGMENT_TOP - SEGMENT["l"] - 1.0 > FILTER_CAP_TOP + 0.6

LOGIC_Y = -84.0


def vias(c, lower, upper, x1, y1, x2, y2):
    return c.via(lower, upper, Box(x1, y1, x2, y2))


# ------------------------------------------------------------------------------
# Pair, gate network and tank buses
# ------------------------------------------------------------------------------

def pair(c):
    """Dummy, xm1, xm2, xm2, xm1, dummy; the right half mirrors the left."""
    length = lambda spec: draw.mos_length(spec["l"], spec["ng"])
    total = 4 * length(PAIR_UNIT) + 2 * length(PAIR_DUMMY) + 5 * UNIT_GAP
    x = -total / 2
    units = []
    for name, flip in (("dummy", False), ("xm1", False), ("xm2", False),
                       ("xm2", True), ("xm1", True), ("dummy", True)):
        spec = PAIR_DUMMY if name == "dummy" else PAIR_UNIT
        unit = Mos(c, "nmos", x, 0.0, spec["w"], spec["l"], spec["ng"], flip)
        units.append((name, unit))
        x = unit.right + UNIT_GAP
    return units


def pair_wiring(c, units):
    main = [unit for name, unit in units if name != "dummy"]

    # tail, from every source strip up to the tail plate
    for unit in main:
        unit.extend("S", TAIL_STACK_Y[1], 0.8)
    vias(c, "Metal1", "TopMetal1", main[0].left, TAIL_STACK_Y[0], main[-1].right, TAIL_STACK_Y[1])

    # drains to the tank buses
    for name, unit in units:
        if name == "dummy":
            continue
        unit.strap("D", *DRAIN_STRAP_Y)
        bus = track("lp" if name == "xm1" else "ln", unit.x, LOW_BUS_Y, HIGH_BUS_Y)
        for index in DRAIN_TAPS:
            x = unit.strip_x(index)
            vias(c, "Metal2", "Metal3", x - 0.7, DRAIN_STRAP_Y[0], x + 0.7, DRAIN_STRAP_Y[1])
            c.rect("Metal3", x - 0.7, DRAIN_STRAP_Y[0], x + 0.7, bus[1])
            vias(c, "Metal3", "TopMetal1", x - 0.7, bus[0], x + 0.7, bus[1])

    # gates, gp on the outer units and gn on the inner ones
    for name, unit in units:
        bar = unit.gate_bar("top")
        if name == "dummy":
            continue
        top = track("gp" if name == "xm1" else "gn", unit.x, LOW_GATE_Y, HIGH_GATE_Y)
        for x in (bar.xc - 6.0, bar.xc, bar.xc + 6.0):
            c.rect("Metal1", x - 0.15, bar.y1, x + 0.15, top[1])
            vias(c, "Metal1", "Metal2", x - 0.15, top[0], x + 0.15, top[1])
    gate_bars(c, main[0].left + 0.3, main[-1].right - 0.3)

    # dummies, every terminal on the pair's substrate tie
    for name, unit in units:
        if name != "dummy":
            continue
        unit.extend("all", TAIL_STACK_Y[1], 0.8)
        outer = unit.left - 0.6 if unit.x < 0 else unit.right + 0.3
        bar_y = unit.top + draw.POLY_END + 0.04
        c.rect("Metal1", outer, bar_y, (unit.left + unit.right) / 2, bar_y + 0.3)
        c.rect("Metal1", outer, PAIR_TIE_Y + 0.5, outer + 0.3, bar_y + 0.3)
        c.rect("Metal1", min(outer, unit.left), TAIL_STACK_Y[1] - 0.8, max(outer + 0.3, unit.right), TAIL_STACK_Y[1])

    ptap(c, main[0].left - 2.26, PAIR_TIE_Y, main[-1].right - main[0].left + 4.52)
    c.rect("Metal1", -38.4, PAIR_TIE_Y + 0.03, 38.4, PAIR_TIE_Y + 0.97)


def track(net, x, low, high):
    """Height of a bus that swaps at the axis: lp and gp run low left of it and
    high right of it, ln and gn the other way round, so each pair of nets sees
    mirror images of one wiring."""
    return low if (x < 0) == (net in ("lp", "gp")) else high


def gate_bars(c, inner_left, inner_right):
    """gp and gn on Metal2 from the islands, crossing at the axis.

    gp passes under the gn jog on Metal1, because lp already takes the
    underpass of the tank buses and gp loads ln through xcc1.
    """
    half, space = 0.15, 0.21
    c.rect("Metal2", -ISLAND_X[1], LOW_GATE_Y[0], -half - space, LOW_GATE_Y[1])
    c.rect("Metal2", half + space, HIGH_GATE_Y[0], inner_right, HIGH_GATE_Y[1])
    c.rect("Metal2", inner_left, HIGH_GATE_Y[0], half, HIGH_GATE_Y[1])
    c.rect("Metal2", -half, LOW_GATE_Y[0], half, HIGH_GATE_Y[1])
    c.rect("Metal2", -half, LOW_GATE_Y[0], ISLAND_X[1], LOW_GATE_Y[1])

    reach = half + space + 0.44
    c.rect("Metal1", -reach, LOW_GATE_Y[0], reach, HIGH_GATE_Y[1])
    c.cuts("Via1", -reach + 0.05, LOW_GATE_Y[0] + 0.05, -half - space - 0.05, LOW_GATE_Y[1] - 0.05)
    c.cuts("Via1", half + space + 0.05, HIGH_GATE_Y[0] + 0.05, reach - 0.05, HIGH_GATE_Y[1] - 0.05)


def tank_buses(c):
    """lp and ln on TopMetal1, crossing at the axis, each rising to the top edge at its own end."""
    space = draw.MIN_WIDTH["TopMetal1"]
    inner = CROSS_HALF + space

    # ln, high on the left, down the jog at the axis, low on the right
    c.rect("TopMetal1", -BUS_END, HIGH_BUS_Y[0], CROSS_HALF, HIGH_BUS_Y[1])
    c.rect("TopMetal1", -CROSS_HALF, LOW_BUS_Y[0], CROSS_HALF, HIGH_BUS_Y[1])
    c.rect("TopMetal1", -CROSS_HALF, LOW_BUS_Y[0], 37.8, LOW_BUS_Y[1])
    c.rect("TopMetal1", -BUS_END, HIGH_BUS_Y[0], -BUS_END + 6.0, PORT_TOP)

    # The drain riser stacks of xm2 grow past the buses on TopMetal1 and leave
    # notches beside the jog that TM1.b refuses, so the notches are filled.
    grow = (space - 1.4) / 2
    c.rect("TopMetal1", -CROSS_PAD, HIGH_BUS_Y[0] - grow, CROSS_HALF, HIGH_BUS_Y[0])
    c.rect("TopMetal1", -CROSS_HALF, LOW_BUS_Y[1], CROSS_PAD, LOW_BUS_Y[1] + grow)

    # lp, low on the left, under the jog on Metal5, high on the right
    c.rect("TopMetal1", -37.8, LOW_BUS_Y[0], -inner, LOW_BUS_Y[1])
    left = c.rect("TopMetal1", -CROSS_PAD, LOW_BUS_Y[0], -inner, CROSS_LOW_TOP)
    right = c.rect("TopMetal1", inner, CROSS_HIGH_BOTTOM, CROSS_PAD, HIGH_BUS_Y[1])
    c.rect("Metal5", -CROSS_PAD, CROSS_UNDER_Y[0], CROSS_PAD, CROSS_UNDER_Y[1])
    for pad in (left, right):
        y1, y2 = max(pad.y1, CROSS_UNDER_Y[0]), min(pad.y2, CROSS_UNDER_Y[1])
        c.cuts("TopVia1", pad.x1 + 0.42, y1 + 0.42, pad.x2 - 0.42, y2 - 0.42)
    c.rect("TopMetal1", inner, HIGH_BUS_Y[0], BUS_END, HIGH_BUS_Y[1])
    c.rect("TopMetal1", BUS_END - 6.0, HIGH_BUS_Y[0], BUS_END, PORT_TOP)
    return {
        "lp": Box(BUS_END - 6.0, PORT_TOP - 2.0, BUS_END, PORT_TOP),
        "ln": Box(-BUS_END, PORT_TOP - 2.0, -BUS_END + 6.0, PORT_TOP),
    }


def gate_network(c):
    """xcc1 (gp over ln) on the left, xcc2 (gn over lp) on the right, with Rb."""
    bus = HIGH_BUS_Y
    for side, gate, tank in ((-1, "gp", "ln"), (1, "gn", "lp")):
        inner = side * GATE_CAP_X
        x0 = inner - GATE_CAP if side < 0 else inner
        _, plate = draw.mim(c, x0, GATE_CAP_Y, GATE_CAP, GATE_CAP)

        # bottom plate up to its tank bus
        outer = side * BUS_END
        tab = Box(min(outer, outer - side * 6.0), GATE_CAP_Y + GATE_CAP, max(outer, outer - side * 6.0), bus[1])
        c.rect("Metal5", tab.x1, tab.y1, tab.x2, tab.y2)
        vias(c, "Metal5", "TopMetal1", tab.x1, bus[0], tab.x2, bus[1])

        # top plate out to the gate landing, down to the gate bar on Metal2
        island = Box(side * ISLAND_X[0], ISLAND_Y[0], side * ISLAND_X[1], ISLAND_Y[1])
        plate_edge = plate.x2 - 1.0 if side < 0 else plate.x1 + 1.0
        c.rect("TopMetal1", plate_edge, 0.5, side * 37.9, ISLAND_Y[1] + 0.3)
        c.via("Metal2", "TopMetal1", island)

        # Rb, gate at the top, vg at the bottom down to the vg riser
        x = side * RB_X - (0.5 if side < 0 else 0.0)
        c.pcell("rppd", {"w": um(RB["w"]), "l": um(RB["l"]), "b": 0}, x, RB_Y)
        top_pad = Box(x - 0.01, RB_Y + RB["l"] + 0.13, x + 0.51, RB_Y + RB["l"] + 0.43)
        c.via("Metal1", "Metal2", top_pad)
        c.rect("Metal2", top_pad.x1, top_pad.y1, top_pad.x2, ISLAND_Y[0] + 0.1)
        c.via("Metal1", "Metal4", Box(x - 0.02, RB_Y - 0.43, x + 0.52, RB_Y - 0.13))


# ------------------------------------------------------------------------------
# Tail mirror and tail cap
# ------------------------------------------------------------------------------

def mirror_rows():
    """Bottom of each mirror row, bottom up."""
    finger = MIRROR_UNIT["w"] / MIRROR_UNIT["ng"]
    bar = 2 * draw.POLY_END + draw.GATE_BAR
    top = PAIR_TIE_Y - 0.5 - finger
    middle = top - bar - finger
    lower = middle - 2.0 - finger
    return [lower - bar - finger, lower, middle, top]


def mirror(c):
    """xmt and xmr as 26 equal units, xmr placed about the centre of the middle rows."""
    spec = MIRROR_UNIT
    length = draw.mos_length(spec["l"], spec["ng"])
    rows = []
    for count, y in zip(MIRROR_ROWS, mirror_rows()):
        x0 = -(count * length + (count - 1) * UNIT_GAP) / 2
        rows.append([Mos(c, "nmos", x0 + column * (length + UNIT_GAP), y, spec["w"], spec["l"], spec["ng"])
                     for column in range(count)])

    # substrate ties under row 0 and between rows 1 and 2, sources onto them
    for y in (rows[0][0].bottom - 1.5, rows[2][0].bottom - 1.5):
        ptap(c, -35.5, y, 71.0)
        c.rect("Metal1", -VSS_SPINE_X - 0.3, y + 0.1, VSS_SPINE_X + 0.3, y + 0.9)
        for side in (-1, 1):
            vias(c, "Metal1", "Metal2", side * VSS_SPINE_X - 0.3, y + 0.1, side * VSS_SPINE_X + 0.3, y + 0.9)
    for row, units in enumerate(rows):
        for unit in units:
            if row % 2:
                unit.extend("S", unit.top + 0.4, 0.3)
            else:
                unit.extend("S", unit.bottom - 0.4, 0.3)

    # nref gate bars, out to the nref riser
    bars = [draw.shared_gate_bar(c, rows[0], rows[1]), draw.shared_gate_bar(c, rows[2], rows[3])]
    for bar in bars:
        c.rect("Metal1", NREF_X[0], bar.y1, bar.x1, bar.y2)
        vias(c, "Metal1", "Metal3", NREF_X[0], bar.y1, NREF_X[1], bar.y2)

    # drains, tail up to the tail grid, nref in Metal1 onto the gate bar
    for row, units in enumerate(rows):
        bar = bars[row // 2]
        reference = [column for r, column in REFERENCE_UNITS if r == row]
        straps = []
        for column, unit in enumerate(units):
            if column in reference:
                y = unit.top if row % 2 == 0 else unit.bottom
                for index in unit.strips("D"):
                    x = unit.strip_x(index)
                    c.rect("Metal1", x - draw.STRIP / 2, min(y, bar.yc), x + draw.STRIP / 2, max(y, bar.yc))
                continue
            strap = unit.strap("D", unit.bottom + 1.45, unit.bottom + 3.55)
            c.via("Metal2", "TopMetal1", strap)
            straps.append(strap)
        c.rect("TopMetal1", straps[0].x1, straps[0].y1, straps[-1].x2, straps[0].y2)

    # vss spines from the lowest tie to the pair's tie and on to the channel
    for side in (-1, 1):
        x = side * VSS_SPINE_X
        c.vwire("Metal2", x, VSS_LINE[0], PAIR_TIE_Y + 0.9, 0.6)
        vias(c, "Metal1", "Metal2", x - 0.3, PAIR_TIE_Y + 0.1, x + 0.3, PAIR_TIE_Y + 0.9)
    return {"nref_top": bars[-1].y2}


def tail(c):
    """TopMetal1 straps from the pair over the mirror rows into the top plate of xct.

    The straps cross the row bars as a grid, because a solid plate over the
    mirror would be wider than Slt.c allows without slits.
    """
    _, plate = draw.mim(c, -TAIL_CAP / 2, TAIL_CAP_Y, TAIL_CAP, TAIL_CAP)
    for x in TAIL_STRAPS:
        half = TAIL_STRAP_WIDTH / 2
        c.rect("TopMetal1", x - half, plate.y2 - 1.0, x + half, TAIL_STACK_Y[1])

    # bottom plate on the vss spine through the channel
    c.rect("Metal5", -10.0, VSS_LINE[0], 10.0, TAIL_CAP_Y)
    vias(c, "Metal2", "Metal5", -10.0, VSS_LINE[0], 10.0, VSS_LINE[1])


# ------------------------------------------------------------------------------
# V-to-I, turn-around and pre-bias
# ------------------------------------------------------------------------------

TURN = size("xmpd", "xmpm")
TURN_UNIT = dict(w=TURN["w"] / 2, l=TURN["l"], ng=TURN["ng"] // 2)
TURN_ROWS = (("xmpm", "xmpd"), ("xmpd", "xmpm"))   # a cross-coupled quad, bottom row first
TURN_X = -78.0
TURN_Y = -81.0
BIAS_X = -70.0                                  # left edge of xmv and xmrp
VI_Y = -41.0
VG_LEFT = (-41.6, -41.1)
NVI_X = (-64.5, -63.9)
PREBIAS_Y = -52.0
SWITCH_X = -79.0
SWITCH_Y = -33.0


def turn_around(c):
    """xmpd and xmpm, two units each, on one nvi gate bar between the rows."""
    spec = TURN_UNIT
    finger = spec["w"] / spec["ng"]
    length = draw.mos_length(spec["l"], spec["ng"])
    bar_height = 2 * draw.POLY_END + draw.GATE_BAR
    rows = []
    for row, names in enumerate(TURN_ROWS):
        y = TURN_Y + row * (finger + bar_height)
        rows.append([(name, Mos(c, "pmos", TURN_X + column * (length + UNIT_GAP), y, spec["w"], spec["l"], spec["ng"]))
                     for column, name in enumerate(names)])
    lower = [unit for _, unit in rows[0]]
    upper = [unit for _, unit in rows[1]]
    left, right = lower[0].left, lower[-1].right
    bottom, top = lower[0].bottom, upper[0].top

    # one pSD over both rows and the bar, so no pSD.b gaps are left
    c.rect("pSD", left - 0.18, bottom - 0.3, right + 0.18, top + 0.3)

    # well, a tie under and over the quad, and the sources out to them
    ties = (bottom - 2.0, top + 1.0)
    for y in ties:
        ntap(c, left - 1.0, y, right - left + 1.8)
        c.rect("Metal1", VDD_RISER_X[0], y + 0.1, left - 0.9, y + 0.9)
        vias(c, "Metal1", "Metal3", VDD_RISER_X[0], y + 0.1, VDD_RISER_X[1], y + 0.9)
    c.rect("NWell", left - 1.5, ties[0] - 0.4, right + 1.2, ties[1] + 1.4)
    for unit in lower:
        unit.extend("S", ties[0] + 0.7, 0.3)
    for unit in upper:
        unit.extend("S", ties[1] + 0.3, 0.3)

    # nvi gate bar; the diode units run their drain strips onto it in Metal1,
    # which keeps Metal2 off their source strips
    bar = draw.shared_gate_bar(c, lower, upper)
    straps = {}
    for row, units in enumerate(rows):
        for name, unit in units:
            if name == "xmpd":
                for index in unit.strips("D"):
                    x = unit.strip_x(index)
                    y = unit.bottom if row else unit.top
                    c.rect("Metal1", x - draw.STRIP / 2, min(y, bar.yc), x + draw.STRIP / 2, max(y, bar.yc))
                continue
            if row:
                strap = unit.strap("D", unit.bottom + 0.6, unit.bottom + 2.8)
            else:
                strap = unit.strap("D", unit.top - 2.8, unit.top - 0.6)
            straps.setdefault(name, []).append(strap)

    # nref: the lower xmpm up to the upper one on Metal3, then across to the mirror
    first, second = straps["xmpm"]
    joint = Box(second.x1, first.yc - 0.3, second.x1 + 0.6, second.yc + 0.3)
    vias(c, "Metal2", "Metal3", first.x2 - 0.6, first.y1, first.x2, first.y2)
    c.rect("Metal3", first.x2 - 0.6, joint.y1, joint.x2, joint.y1 + 0.6)
    c.rect("Metal3", joint.x1, joint.y1, joint.x2, joint.y2)
    vias(c, "Metal2", "Metal3", second.x1, second.y1, second.x1 + 0.6, second.y2)
    c.rect("Metal3", second.x1, joint.y2 - 0.6, NREF_X[1], joint.y2)
    return {"nvi": bar, "nref": Box(NREF_X[0], joint.y2 - 0.6, NREF_X[1], joint.y2)}


def v_to_i(c, turn):
    """xmv with xrv beside its source; vg at the gate bar, nvi down to the turn-around."""
    device = Mos(c, "nmos", BIAS_X, VI_Y, *mos("xmv"))
    gate = device.gate_bar("bottom")
    svi = device.extend("S", VI_Y + 5.4, 0.3)
    drain = device.strap("D", VI_Y + 2.2, VI_Y + 4.4)

    # nvi down onto the turn-around's gate bar
    bar = turn["nvi"]
    vias(c, "Metal2", "Metal3", NVI_X[0], drain.y1, NVI_X[1], drain.y2)
    c.rect("Metal3", NVI_X[0], bar.y1, NVI_X[1], drain.y2)
    vias(c, "Metal1", "Metal3", NVI_X[0], bar.y1, NVI_X[1], bar.y2)

    # degeneration, svi at the top, vss at the bottom
    resistor = SIZES["xrv"]
    x = -52.5
    y = svi.y1 - resistor["l"] - 0.13
    c.pcell("rppd", {"w": um(resistor["w"]), "l": um(resistor["l"]), "b": 0}, x, y)
    c.rect("Metal1", svi.x2 - 0.1, svi.y1, x + resistor["w"] - 0.02, svi.y2)
    c.rect("Metal1", x + 0.1, VI_Y - 2.9, x + resistor["w"] - 0.1, y - 0.13)

    # substrate tie, and vg along the gate bar to the riser
    ptap(c, BIAS_X - 0.5, VI_Y - 3.2, 23.0)
    c.rect("Metal2", SWITCH_X + 0.4, VG_LEFT[0], -VG_RISER_X + 0.4, VG_LEFT[1])
    c.cuts("Via1", gate.x1 + 0.05, gate.y1 + 0.05, gate.x2 - 0.05, gate.y2 - 0.05)
    vias(c, "Metal2", "Metal4", -VG_RISER_X - 0.4, VG_LEFT[0], -VG_RISER_X + 0.4, VG_LEFT[1])


def pre_bias(c):
    """xmrp (vg diode), xrrp, xmrs switched by pulse; vss tie below."""
    device = Mos(c, "nmos", BIAS_X, PREBIAS_Y, *mos("xmrp"))
    gate = device.gate_bar("bottom")
    srp = device.extend("S", PREBIAS_Y + 5.4, 0.3)
    drain = device.strap("D", PREBIAS_Y + 0.4, PREBIAS_Y + 2.6)
    c.rect("Metal2", drain.x1, gate.y1, drain.x2, drain.y2)
    c.cuts("Via1", drain.x1 + 0.05, gate.y1 + 0.05, drain.x2 - 0.05, gate.y2 - 0.05)
    c.rect("Metal2", -69.0, drain.y2 - 0.2, -68.4, VG_LEFT[1])

    # xrrp from srp down to srs
    resistor = SIZES["xrrp"]
    x = -52.5
    y = srp.y1 - resistor["l"] - 0.13
    c.pcell("rppd", {"w": um(resistor["w"]), "l": um(resistor["l"]), "b": 0}, x, y)
    c.rect("Metal1", srp.x2 - 0.1, srp.y1, x + 1.98, srp.y2)
    srs_pad = Box(x + 0.02, y - 0.43, x + 1.98, y - 0.13)

    # xmrs, srs to vss, gate pulse on top
    switch = Mos(c, "nmos", -49.5, PREBIAS_Y, *mos("xmrs"))
    pulse = switch.gate_bar("top")
    switch.extend("S", PREBIAS_Y - 2.4, 0.3)
    xd = switch.strip_x(1)
    c.rect("Metal1", xd - 0.11, srs_pad.y1, xd + 0.11, srs_pad.y2)
    vias(c, "Metal1", "Metal2", srs_pad.x1, srs_pad.y1, srs_pad.x1 + 0.6, srs_pad.y2)
    c.rect("Metal2", srs_pad.x1, srs_pad.y1, xd + 0.11, srs_pad.y2)
    c.cuts("Via1", xd - 0.095, srs_pad.y1 + 0.055, xd + 0.095, srs_pad.y2 - 0.055)

    # pulse across to its riser, clear of the turn-around, and down to the channel
    c.rect("Metal1", pulse.x2 - 0.1, pulse.y1, PULSE_X[1], pulse.y2)
    vias(c, "Metal1", "Metal2", PULSE_X[0], pulse.y1, PULSE_X[1], pulse.y2)
    c.rect("Metal2", PULSE_X[0], PULSE_LINE[0], PULSE_X[1], pulse.y2)
    vias(c, "Metal2", "Metal3", PULSE_X[0], PULSE_LINE[0], PULSE_X[1], PULSE_LINE[1])

    ptap(c, BIAS_X - 0.5, PREBIAS_Y - 3.0, 23.0)


def pre_bias_switch(c):
    """xmip from ipre onto vg, gate pulseb, in a well of its own."""
    device = Mos(c, "pmos", SWITCH_X, SWITCH_Y, *mos("xmip"))
    gate = device.gate_bar("bottom")
    vg = device.strap("S", SWITCH_Y + 0.4, SWITCH_Y + 2.0)
    ipre = device.strap("D", SWITCH_Y + 2.4, SWITCH_Y + 4.4)
    c.rect("Metal2", CORE_LEFT, ipre.y1, ipre.x2, ipre.y2)
    c.rect("Metal2", vg.x1 + 0.3, VG_LEFT[0], vg.x1 + 0.9, vg.y2)

    # well and its tie
    tie = SWITCH_Y + 6.0
    ntap(c, SWITCH_X - 1.5, tie, 3.5)
    c.rect("Metal1", VDD_RISER_X[0], tie + 0.1, SWITCH_X - 1.4, tie + 0.9)
    vias(c, "Metal1", "Metal3", VDD_RISER_X[0], tie + 0.1, VDD_RISER_X[1], tie + 0.9)
    c.rect("NWell", SWITCH_X - 2.0, SWITCH_Y - 1.0, SWITCH_X + 2.5, tie + 1.4)

    # pulseb down to the channel
    c.rect("Metal1", -81.2, gate.y1, gate.x1 + 0.1, gate.y2)
    vias(c, "Metal1", "Metal2", -81.2, gate.y1, -80.6, gate.y2)
    c.rect("Metal2", -81.2, PULSEB_LINE[0], -80.6, gate.y2)
    vias(c, "Metal2", "Metal3", -81.2, PULSEB_LINE[0], -80.6, PULSEB_LINE[1])
    return {"ipre": Box(CORE_LEFT, ipre.y1, CORE_LEFT + 1.0, ipre.y2), "tie": tie}


# ------------------------------------------------------------------------------
# Pulse logic
# ------------------------------------------------------------------------------

def pulse_logic(c):
    """en to enb, NAND of en and nd to edgeb, three inverters on to pulse; xmgs and xrd."""
    y = LOGIC_Y
    w = lambda name: SIZES[name]["w"]
    xi1 = Inverter(c, 45.0, y, w("xi1n"), w("xi1p"))
    col1 = Column(c, 48.5, y, w("xn1n"), w("xn1p"), nmos_rail=False)
    col2 = Column(c, 50.5, y, w("xn2n"), w("xn2p"))
    xi2 = Inverter(c, 53.0, y, w("xi2n"), w("xi2p"))
    xi3 = Inverter(c, 55.0, y, w("xi3n"), w("xi3p"))
    xi4 = Inverter(c, 57.0, y, w("xi4n"), w("xi4p"))
    vss = ptap(c, 44.2, y, 20.8)
    vdd = ntap(c, 44.2, xi1.tap_top, 15.6)
    c.rect("NWell", 43.9, xi1.tap_top - 2.4, 60.1, xi1.tap_top + 1.3)

    # en into the inverter and the NAND
    for pad in (xi1.input, col1.input):
        c.via("Metal1", "Metal2", pad)
    en = c.rect("Metal2", xi1.input.x1, xi1.input.y1, col1.input.x2, col1.input.y2)

    # NAND: edgeb on the drains, nn between the nMOS
    n1 = col1.nmos
    xd = n1.strip_x(1)
    c.rect("Metal1", xd - 0.11, n1.top - 0.3, xd + 0.11, col1.pmos.bottom + 0.3)
    nn_y = (n1.bottom + 0.3, n1.top - 0.3)
    for node in (col1.node("nmos", 0), col2.node("nmos", 1)):
        c.cuts("Via1", node.xc - 0.095, nn_y[0] + 0.05, node.xc + 0.095, nn_y[1] - 0.05)
    c.rect("Metal2", col1.nmos.strip_x(0) - 0.11, nn_y[0], col2.nmos.strip_x(1) + 0.11, nn_y[1])
    edgeb_y = (col1.pmos.bottom + 0.3, col1.pmos.bottom + 0.7)
    for node in (col1.node("pmos", 1), col2.node("pmos", 1)):
        c.cuts("Via1", node.xc - 0.095, edgeb_y[0] + 0.05, node.xc + 0.095, edgeb_y[1] - 0.05)
    c.rect("Metal2", col1.pmos.strip_x(1) - 0.11, edgeb_y[0], xi2.input.x2, edgeb_y[1])
    c.via("Metal1", "Metal2", xi2.input)
    c.rect("Metal2", xi2.input.x1, xi2.input.y1, xi2.input.x2, edgeb_y[1])

    # edge and pulseb on to the next inverter in Metal1
    for driver, load in ((xi2, xi3), (xi3, xi4)):
        c.rect("Metal1", driver.output.x2 - 0.1, load.input.y1, load.input.x1 + 0.1, load.input.y2)

    # pulseb and pulse down to the channel
    drops = {}
    for net, inverter, line in (("pulseb", xi3, PULSEB_LINE), ("pulse", xi4, PULSE_LINE)):
        out = inverter.output
        vias(c, "Metal1", "Metal2", out.x1, out.y1, out.x2, out.y1 + 0.4)
        c.rect("Metal2", out.x1 - 0.09, line[0], out.x2 + 0.09, out.y1 + 0.4)
        vias(c, "Metal2", "Metal3", out.x1 - 0.09, line[0], out.x2 + 0.09, line[1])
        drops[net] = out.x2 + 0.09
    c.rect("Metal3", PULSE_X[0], PULSE_LINE[0], drops["pulse"], PULSE_LINE[1])
    c.rect("Metal3", -81.2, PULSEB_LINE[0], drops["pulseb"], PULSEB_LINE[1])

    # supplies down to the channel
    vias(c, "Metal1", "Metal2", 58.9, vdd.y1 + 0.1, 59.5, vdd.y2 - 0.1)
    c.rect("Metal2", 58.9, VDD_LINE[0], 59.5, vdd.y2 - 0.1)
    vias(c, "Metal2", "Metal3", 58.9, VDD_LINE[0], 59.5, VDD_LINE[1])
    vias(c, "Metal1", "Metal2", 64.0, vss.y1 + 0.1, 64.6, vss.y2 - 0.1)
    c.rect("Metal2", 64.0, VSS_LINE[0], 64.6, vss.y2 - 0.1)

    # xmgs grounds vg while enb is high
    xmgs = Mos(c, "nmos", 61.5, y + 1.6, *mos("xmgs"))
    gate = xmgs.gate_bar("top")
    xmgs.extend("S", y + 0.5, 0.2)
    xd = xmgs.strip_x(1)
    c.rect("Metal1", xd - 0.11, xmgs.bottom, xd + 0.11, xmgs.top)
    c.cuts("Via1", xd - 0.095, xmgs.bottom + 0.3, xd + 0.095, xmgs.top - 0.3)
    c.rect("Metal2", xd - 0.2, VG_LINE[0], xd + 0.2, xmgs.top - 0.25)
    vias(c, "Metal2", "Metal4", xd - 0.35, VG_LINE[0], xd + 0.35, VG_LINE[1])

    # enb: inverter output up to xrd, over to the xmgs gate
    x, top = 45.2, y + 8.5
    delay = SIZES["xrd"]
    c.pcell("rppd", {"w": um(delay["w"]), "l": um(bent_length(delay)), "b": 1}, x, top)
    pad_a = Box(x + 0.02, top - 0.43, x + 0.48, top - 0.13)
    pad_b = Box(x + 0.7, top - 0.43, x + 1.16, top - 0.13)
    p1 = xi1.pmos
    xd = p1.strip_x(1)
    c.rect("Metal1", xd - 0.11, p1.bottom, xd + 0.11, p1.top)
    c.cuts("Via1", xd - 0.095, p1.bottom + 0.25, xd + 0.095, p1.top - 0.25)
    c.rect("Metal2", 44.1, p1.bottom + 0.2, xd + 0.2, p1.top - 0.2)
    c.rect("Metal1", 44.1, pad_a.y1, pad_a.x2, pad_a.y2)
    vias(c, "Metal1", "Metal2", 44.1, pad_a.y1, 44.6, pad_a.y2)
    c.rect("Metal2", 44.1, p1.bottom + 0.2, 44.6, pad_a.y2)
    vias(c, "Metal2", "Metal3", 44.1, top - 1.3, 44.6, top - 0.9)
    c.rect("Metal3", 44.1, top - 1.3, 62.3, top - 0.9)
    c.rect("Metal3", 61.7, gate.y1, 62.3, top - 0.9)
    c.rect("Metal1", gate.x1, gate.y1, 62.3, gate.y2)
    vias(c, "Metal1", "Metal3", 61.7, gate.y1, 62.3, gate.y2)

    # nd: xrd on to the NAND and down to xcd
    c.rect("Metal1", pad_b.x1, pad_b.y1, 47.6, pad_b.y2)
    vias(c, "Metal1", "Metal5", 46.9, pad_b.y1, 47.6, pad_b.y2)
    pad = col2.input
    c.via("Metal1", "Metal4", pad)
    c.rect("Metal4", 46.9, pad_b.y1, pad.x2, pad_b.y2)
    c.rect("Metal4", pad.x1, pad.y1, pad.x2, pad_b.y2)
    c.rect("Metal5", 46.9, -91.6, 47.6, pad_b.y2)
    return {"en": en, "vdd": vdd}


# ------------------------------------------------------------------------------
# Loop and delay caps, channel and supplies
# ------------------------------------------------------------------------------

def loop_cap(c):
    """xcg as four cells on shared plates, vg up into the channel."""
    pitch = LOOP_CAP + 1.2
    for column in range(2):
        for row in range(2):
            c.pcell("cmim", {"w": um(LOOP_CAP), "l": um(LOOP_CAP)},
                    LOOP_CAP_X + column * pitch, LOOP_CAP_TOP - LOOP_CAP - row * pitch)
    right = LOOP_CAP_RIGHT
    bottom = LOOP_CAP_TOP - 2 * LOOP_CAP - 1.2
    c.rect("TopMetal1", LOOP_CAP_X, bottom, right, LOOP_CAP_TOP)
    c.rect("Metal5", LOOP_CAP_X - 0.6, bottom - 0.6, right + 0.6, LOOP_CAP_TOP + 0.6)
    c.rect("Metal5", -10.0, VSS_LINE[0], 10.0, LOOP_CAP_TOP + 0.6)
    for x in VG_DROPS:
        c.rect("TopMetal1", x - 1.7, LOOP_CAP_TOP - 0.5, x + 1.7, VG_LINE[1] + 0.3)
        c.rect("Metal5", x - 1.0, VG_LINE[0] - 0.2, x + 1.0, VG_LINE[1] + 0.2)
        c.cuts("TopVia1", x - 0.9, VG_LINE[0] - 0.1, x + 0.9, VG_LINE[1] - 0.12)
        c.cuts("Via4", x - 0.9, VG_LINE[0] + 0.05, x + 0.9, VG_LINE[1] - 0.05)


def filter_caps(c):
    """xcd over xcc, their bottom plates joined to the xcg plate; returns the xcc plate."""
    _, plate = draw.mim(c, DELAY_CAP_X, LOOP_CAP_TOP - DELAY_CAP, DELAY_CAP, DELAY_CAP)
    assert plate.x1 < 45.5 and 49.0 < plate.x2
    c.rect("TopMetal1", 45.5, plate.y2 - 1.0, 49.0, -89.0)
    c.rect("Metal5", 46.6, -91.6, 47.9, -89.4)
    c.cuts("TopVia1", 46.7, -91.5, 47.8, -89.45)

    mim, vc = draw.mim(c, FILTER_CAP_X, FILTER_CAP_TOP - FILTER_CAP, FILTER_CAP, FILTER_CAP)
    c.rect("Metal5", LOOP_CAP_RIGHT + 0.5, mim.y1 - 0.6, mim.x1, mim.y2 + 0.6)
    c.rect("Metal5", DELAY_CAP_X - 0.6, mim.y2, mim.x2 + 0.6, LOOP_CAP_TOP - DELAY_CAP)
    return vc


def loop_filter(c, plate):
    """Bypass switch under the channel, the four resistor segments below it, vc up from xcc."""
    p = Mos(c, "pmos", BYPASS_P_X, BYPASS_TOP - SIZES["xmzp"]["w"], *mos("xmzp"))
    n = Mos(c, "nmos", BYPASS_N_X, BYPASS_TOP - SIZES["xmzn"]["w"], *mos("xmzn"), flip=True)

    # well and its tie, vdd down from the channel on Metal5
    tie = ntap(c, BYPASS_P_X - 0.2, BYPASS_TOP + 1.0, 2.0)
    c.rect("NWell", tie.x1 - 0.32, p.bottom - 0.31, tie.x2 + 0.32, tie.y2 + 0.27)
    vias(c, "Metal1", "Metal5", BYPASS_VDD_X[0], tie.y1 + 0.05, BYPASS_VDD_X[1], tie.y2 - 0.05)
    c.rect("Metal5", BYPASS_VDD_X[0], tie.y1 + 0.05, BYPASS_VDD_X[1], VDD_LINE[1])
    vias(c, "Metal3", "Metal5", BYPASS_VDD_X[0], VDD_LINE[0], BYPASS_VDD_X[1], VDD_LINE[1])

    # substrate tie beside the nMOS, on the vss line
    bulk = ptap(c, n.right + 0.4, BYPASS_TOP - 2.0, 1.0, 2.0)
    vias(c, "Metal1", "Metal2", BYPASS_VSS_X[0], bulk.y1 + 0.07, BYPASS_VSS_X[1], bulk.y2 - 0.07)
    c.rect("Metal2", BYPASS_VSS_X[0], bulk.y1 + 0.07, BYPASS_VSS_X[1], VSS_LINE[1])

    # The nMOS is mirrored, so the drains face each other and take vc in
    # Metal1, and the sources at the outside take vg in Metal2.
    vg_y = (BYPASS_TOP - 0.9, BYPASS_TOP - 0.4)
    vc_y = (BYPASS_TOP - 2.9, BYPASS_TOP - 2.4)
    for x in (p.strip_x(0), n.strip_x(0)):
        c.rect("Metal1", x - 0.11, vg_y[0], x + 0.11, vg_y[1])
        c.cuts("Via1", x - 0.095, vg_y[0] + 0.05, x + 0.095, vg_y[1] - 0.05)
    c.rect("Metal2", BYPASS_VG_X[0], vg_y[0], n.strip_x(0) + 0.11, vg_y[1])
    c.rect("Metal1", p.strip_x(1) - 0.08, vc_y[0] - 0.6, n.strip_x(1) + 0.08, vc_y[0] - 0.3)
    x = n.strip_x(1)
    c.rect("Metal1", x - 0.11, vc_y[0], x + 0.11, vc_y[1])
    c.cuts("Via1", x - 0.095, vc_y[0] + 0.05, x + 0.095, vc_y[1] - 0.05)
    c.rect("Metal2", x - 0.11, vc_y[0], BYPASS_VC_X[1], vc_y[1])

    # gate landings, win on the nMOS and winb on the pMOS
    gates = {}
    for net, device in (("win", n), ("winb", p)):
        bar = device.gate_bar("bottom")
        c.via("Metal1", "Metal2", bar)
        gates[net] = c.rect("Metal2", bar.x1 - 0.15, bar.y1 - 0.05, bar.x2 + 0.15, bar.y2 + 0.05)

    # xrz4 to xrz1 from the left, joined in turn at the bottom and the top, so
    # that vg and vc both end at the top
    top, bottom = SEGMENT_TOP, SEGMENT_TOP - SEGMENT["l"]
    for x in SEGMENT_X:
        c.pcell("rppd", {"w": um(SEGMENT["w"]), "l": um(SEGMENT["l"]), "b": 0}, x, bottom)
    head = lambda x, y: Box(x - 0.02, y - 0.05, x + SEGMENT["w"] + 0.02, y + 0.35)
    high = [head(x, top + 0.13) for x in SEGMENT_X]
    low = [head(x, bottom - 0.43) for x in SEGMENT_X]
    c.rect("Metal1", high[1].x1, high[1].y1, high[2].x2, high[1].y2)
    c.rect("Metal1", low[0].x1, low[0].y1, low[1].x2, low[0].y2)
    c.rect("Metal1", low[2].x1, low[2].y1, low[3].x2, low[2].y2)

    # vg from xrz4 and the sources up to the channel on Metal3
    pad = high[0]
    vias(c, "Metal1", "Metal3", BYPASS_VG_X[0], pad.y1, BYPASS_VG_X[1], pad.y2)
    c.rect("Metal3", BYPASS_VG_X[0], pad.y1, BYPASS_VG_X[1], VG_LINE[1])
    vias(c, "Metal2", "Metal3", BYPASS_VG_X[0], vg_y[0], BYPASS_VG_X[1], vg_y[1])
    vias(c, "Metal3", "Metal4", BYPASS_VG_X[0], VG_LINE[0], BYPASS_VG_X[1], VG_LINE[1])

    # vc from xrz1 and the drains down to the xcc plate on Metal3
    pad = high[3]
    c.rect("Metal1", pad.x1, pad.y1, BYPASS_VC_X[1], pad.y2)
    vias(c, "Metal1", "Metal3", BYPASS_VC_X[0], pad.y1, BYPASS_VC_X[1], pad.y2)
    vias(c, "Metal2", "Metal3", BYPASS_VC_X[0], vc_y[0], BYPASS_VC_X[1], vc_y[1])
    island = Box(BYPASS_VC_X[0] - 4.4, plate.y2 + 1.55, BYPASS_VC_X[1] - 0.3, plate.y2 + 4.85)
    c.rect("TopMetal1", island.x1 - 0.1, plate.y2 - 1.0, island.x2 + 0.1, island.y2 + 0.1)
    c.rect("Metal5", island.x1, island.y1, island.x2, island.y2)
    c.cuts("TopVia1", island.x1 + 0.42, island.y1 + 0.42, island.x2 - 0.42, island.y2 - 0.42)
    vias(c, "Metal3", "Metal5", BYPASS_VC_X[0] - 1.2, island.y1, island.x2, island.y2)
    riser = c.rect("Metal3", BYPASS_VC_X[0], island.y1, BYPASS_VC_X[1], vc_y[1])
    return {"vc": Box(riser.x1, riser.yc - 0.5, riser.x2, riser.yc + 0.5), **gates}


def channel(c):
    c.rect("Metal3", -82.6, VDD_LINE[0], 59.5, VDD_LINE[1])
    c.rect("Metal4", CORE_LEFT, VG_LINE[0], 62.6, VG_LINE[1])
    c.rect("Metal2", CORE_LEFT, VSS_LINE[0], 64.6, VSS_LINE[1])
    for side in (-1, 1):
        c.vwire("Metal4", side * VG_RISER_X, VG_LINE[0], RB_Y - 0.13, 0.6)


def left_supplies(c, switch):
    """vdd up the left edge to the well ties; the ties of xmv and xmrp onto the vss spine."""
    c.rect("Metal3", VDD_RISER_X[0], VDD_LINE[0], VDD_RISER_X[1], switch["tie"] + 0.9)
    for y in (PREBIAS_Y - 2.9, VI_Y - 3.1):
        c.rect("Metal1", BIAS_X + 22.0, y, -VSS_SPINE_X + 0.3, y + 0.8)
        vias(c, "Metal1", "Metal2", -VSS_SPINE_X - 0.3, y, -VSS_SPINE_X + 0.3, y + 0.8)


def ports(c, buses, switch, logic, loop):
    for net in ("lp", "ln"):
        c.label("TopMetal1", net, buses[net])
    c.label("Metal4", "vg", Box(CORE_LEFT, VG_LINE[0], CORE_LEFT + 1.0, VG_LINE[1]))
    c.label("Metal3", "vc", loop["vc"])
    for net in ("win", "winb"):
        c.label("Metal2", net, loop[net])
    c.label("Metal2", "ipre", switch["ipre"])
    c.label("Metal2", "en", logic["en"])
    c.label("Metal3", "vdd", Box(VDD_RISER_X[0], VDD_LINE[0], VDD_RISER_X[0] + 1.0, VDD_LINE[1]))
    c.label("Metal2", "vss", Box(CORE_LEFT, VSS_LINE[0], CORE_LEFT + 1.0, VSS_LINE[1]))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build(path):
    c = Canvas("wt_core")
    units = pair(c)
    pair_wiring(c, units)
    buses = tank_buses(c)
    gate_network(c)
    nref = mirror(c)
    tail(c)
    turn = turn_around(c)
    c.rect("Metal3", NREF_X[0], turn["nref"].y1, NREF_X[1], nref["nref_top"])
    v_to_i(c, turn)
    pre_bias(c)
    switch = pre_bias_switch(c)
    logic = pulse_logic(c)
    loop_cap(c)
    plate = filter_caps(c)
    loop = loop_filter(c, plate)
    channel(c)
    left_supplies(c, switch)
    ports(c, buses, switch, logic, loop)
    c.write(path)


if __name__ == "__main__":
    build(globals().get("out", "build/gds/wt_core.gds"))
