# ------------------------------------------------------------------------------
# wt_bank.py    Layout of the switched capacitor bank
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
from draw import Box, Canvas, Mos, Inverter, ptap, tie_rows

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = draw.schematic(os.path.join(ROOT, "ip", "wt_bank.sp"))

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# The lp caps sit left of the axis x = 0 and the ln caps mirror them, so both
# tank nodes see the same plates and wiring. Switches, bias resistors and
# inverters fill the centre column.

# Device sizes come from the schematic, so the drawing follows its sizing. The
# floor plan holds for bits whose caps share a width and fit the rows below.
BITS = 3
CAP_WIDTH = SIZES["xc0p"]["w"]
CAP_LENGTHS = [SIZES[f"xc{bit}p"]["l"] for bit in range(BITS)]
FIXED_CAP = SIZES["xcf1"]["w"]
RESISTOR = SIZES["xr0p"]
RESISTOR_LENGTH = RESISTOR["l"]
for bit in range(BITS):
    for name in (f"xc{bit}p", f"xc{bit}n"):
        assert SIZES[name] == {"w": CAP_WIDTH, "l": CAP_LENGTHS[bit]}, name
    for name in (f"xr{bit}p", f"xr{bit}n"):
        assert SIZES[name] == RESISTOR, name
assert SIZES["xcf2"] == SIZES["xcf1"] and FIXED_CAP == SIZES["xcf1"]["l"]

CENTRE = 20.0                 # axis to the inner MIM edge of a side cap
ROW_GAP = 4.0
BUS_WIDTH = 4.7               # TopMetal1 tank bus, at least

ROW_BOTTOM = 12.0
RESISTOR_BOTTOM = 11.5
RESISTOR_X = [11.5, 13.5, 15.5]       # inner body edge, each side
BIT_LINE_X = [0.0, -3.0, 6.0]         # bit inputs on Metal4
NBIT_LINE_Y = [8.2, 9.0, 9.8]         # inverted bits on Metal3
VSS_SPINE_X = 9.7
HALF_GAP = 0.6                # between the two halves of a switch


def rows():
    """Bottom of each bit row, then of the two fixed caps."""
    bottoms, y = [], ROW_BOTTOM
    for bit in range(BITS):
        bottoms.append(y)
        y += CAP_LENGTHS[bit] + ROW_GAP
    return bottoms, [y, y + FIXED_CAP + ROW_GAP]


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def bit_caps(c, bottoms):
    """Series caps of every bit; returns how far the top plates reach outwards."""
    reach = 0.0
    for bit, y in enumerate(bottoms):
        draw.mim(c, -CENTRE - CAP_WIDTH, y, CAP_WIDTH, CAP_LENGTHS[bit])
        _, plate = draw.mim(c, CENTRE, y, CAP_WIDTH, CAP_LENGTHS[bit])
        reach = max(reach, plate.x2)
    return reach


def tank_buses(c, bottoms, fixed, reach):
    """lp and ln on TopMetal1, over the outer edges of the top plates."""
    top = fixed[1] + FIXED_CAP
    outer = CENTRE + CAP_WIDTH + 4.6
    inner = min(outer - BUS_WIDTH, reach - 0.2)
    lp = c.rect("TopMetal1", -outer, bottoms[0] - 0.5, -inner, top + 0.5)
    ln = c.rect("TopMetal1", inner, bottoms[0] - 0.5, outer, top + 0.5)
    return {"lp": lp, "ln": ln}


def fixed_caps(c, fixed, buses):
    """Two antiparallel caps across the tank, each wired out to both sides.

    The lower cap has its top plate on ln and its bottom plate on lp, the upper
    one the reverse, so no strap crosses another.
    """
    half = FIXED_CAP / 2
    for y, top_net, bottom_net in ((fixed[0], "ln", "lp"), (fixed[1], "lp", "ln")):
        _, plate = draw.mim(c, -half, y, FIXED_CAP, FIXED_CAP)
        band = (plate.y1 + 3.0, plate.y2 - 3.0)
        top_bus, bottom_bus = buses[top_net], buses[bottom_net]
        if top_bus.xc > 0:
            c.rect("TopMetal1", plate.x2 - 1.0, band[0], top_bus.x2, band[1])
            c.rect("Metal5", bottom_bus.x1, band[0], -half + 0.1, band[1])
        else:
            c.rect("TopMetal1", top_bus.x1, band[0], plate.x1 + 1.0, band[1])
            c.rect("Metal5", half - 0.1, band[0], bottom_bus.x2, band[1])
        c.via("Metal5", "TopMetal1", Box(bottom_bus.x1, band[0], bottom_bus.x2, band[1]))


def switch(c, bit, y):
    """Switch of one bit as two halves, upper strap to the lp cap, lower strap to the ln cap.

    An even finger count puts both end strips of a device on its sources. The
    right half is mirrored, so its sources take the upper strap and each node
    gets one half's end strips.
    """
    size = SIZES[f"xs{bit}"]
    assert size["ng"] % 4 == 0, "each half needs an even finger count"
    half = dict(w=size["w"] / 2, l=size["l"], ng=size["ng"] // 2)
    length = draw.mos_length(half["l"], half["ng"])
    bottom = y + CAP_LENGTHS[0] / 2 - 4.0
    halves = [Mos(c, "nmos", x, bottom, half["w"], half["l"], half["ng"], flip)
              for x, flip in ((-length - HALF_GAP / 2, False), (HALF_GAP / 2, True))]
    upper = (bottom + 4.2, bottom + 7.2)
    lower = (bottom + 0.3, bottom + 3.3)
    straps = [halves[0].strap("D", *upper), halves[1].strap("S", *upper),
              halves[0].strap("S", *lower), halves[1].strap("D", *lower)]
    drain = c.rect("Metal2", straps[0].x1, upper[0], straps[1].x2, upper[1])
    source = c.rect("Metal2", straps[2].x1, lower[0], straps[3].x2, lower[1])

    # one gate landing across both halves
    bars = [unit.gate_bar() for unit in halves]
    gate = c.rect("Metal1", bars[0].x1, bars[0].y1, bars[1].x2, bars[0].y2)
    mos = halves[0]

    # nodes a (lp side) and c (ln side), out to the cap bottom plates
    node_a = c.rect("Metal2", -CENTRE + 0.9, drain.y1, drain.x1 + 0.5, drain.y2)
    c.rect("Metal5", -CENTRE + 0.4, drain.y1, -CENTRE + 2.5, drain.y2)
    c.via("Metal2", "Metal5", Box(-CENTRE + 0.9, drain.y1, -CENTRE + 2.5, drain.y2))
    node_c = c.rect("Metal2", source.x2 - 0.5, source.y1, CENTRE - 0.9, source.y2)
    c.rect("Metal5", CENTRE - 2.5, source.y1, CENTRE - 0.4, source.y2)
    c.via("Metal2", "Metal5", Box(CENTRE - 2.5, source.y1, CENTRE - 0.9, source.y2))

    # substrate ties on both sides, on the vss spines
    for side, band in ((-1, source), (1, drain)):
        x = side * VSS_SPINE_X - 0.5
        ptap(c, x, mos.bottom, 1.0, mos.finger)
        c.via("Metal1", "Metal4", Box(x + 0.1, band.y1 + 0.3, x + 0.9, band.y2 - 0.3))

    # bit input on Metal4, down onto the gate bar
    line = BIT_LINE_X[bit]
    c.via("Metal1", "Metal4", Box(line - 0.3, gate.y1, line + 0.3, gate.y2))
    return {"a": node_a, "c": node_c, "gate": gate}


def bias_resistors(c, switches):
    """Bias resistors from a and c up top to the inverted bit down below."""
    ends = {}
    for bit in range(BITS):
        ends[bit] = {}
        for side, node in ((-1, "a"), (1, "c")):
            x = side * RESISTOR_X[bit] - (0.5 if side < 0 else 0.0)
            params = {"w": draw.um(RESISTOR["w"]), "l": draw.um(RESISTOR_LENGTH), "b": 0}
            c.pcell("rppd", params, x, RESISTOR_BOTTOM)
            low = Box(x - 0.01, RESISTOR_BOTTOM - 0.43, x + 0.51, RESISTOR_BOTTOM - 0.13)
            high = Box(x - 0.01, RESISTOR_BOTTOM + RESISTOR_LENGTH + 0.13,
                       x + 0.51, RESISTOR_BOTTOM + RESISTOR_LENGTH + 0.43)

            # a or c, on Metal3 from the strap of the switch
            strap = switches[bit][node]
            c.via("Metal1", "Metal3", high)
            c.rect("Metal3", x + 0.05, min(high.y1, strap.y1), x + 0.45, max(high.y2, strap.y2))
            c.via("Metal2", "Metal3", Box(x + 0.05, strap.y1 + 0.2, x + 0.45, strap.y2 - 0.2))

            # inverted bit, down on Metal2 to its line
            line = NBIT_LINE_Y[bit]
            c.via("Metal1", "Metal2", low)
            c.rect("Metal2", x + 0.05, line - 0.2, x + 0.45, low.y2)
            c.via("Metal2", "Metal3", Box(x + 0.05, line - 0.2, x + 0.45, line + 0.2))
            ends[bit][node] = x + 0.25
        c.hwire("Metal3", ends[bit]["a"] - 0.2, ends[bit]["c"] + 0.2, NBIT_LINE_Y[bit], 0.4)


def inverters(c):
    """One inverter a bit, on shared ties, input on its bit line."""
    left, right = -VSS_SPINE_X - 1.0, VSS_SPINE_X + 1.0
    rails = {}
    for bit in range(BITS):
        wn, wp = SIZES[f"xi{bit}n"]["w"], SIZES[f"xi{bit}p"]["w"]
        inverter = Inverter(c, BIT_LINE_X[bit] + 0.26, 0.0, wn, wp)
        pad = inverter.input
        c.via("Metal1", "Metal4", Box(pad.xc - 0.2, pad.yc - 0.2, pad.xc + 0.2, pad.yc + 0.2))
        out = inverter.output
        line = NBIT_LINE_Y[bit]
        c.via("Metal1", "Metal2", Box(out.x1 - 0.04, out.y1, out.x2 + 0.04, out.y1 + 0.4))
        c.rect("Metal2", out.xc - 0.2, out.y1, out.xc + 0.2, line + 0.2)
        c.via("Metal2", "Metal3", Box(out.xc - 0.2, line - 0.2, out.xc + 0.2, line + 0.2))
        rails["top"] = inverter.tap_top
    rails["vss"], rails["vdd"] = tie_rows(c, left, right, 0.0, rails["top"])
    return rails


def supplies(c, rails, top):
    """Metal4 spines from the tie row to the ties beside every switch."""
    for side in (-1, 1):
        x = side * VSS_SPINE_X
        c.via("Metal1", "Metal4", Box(x - 0.4, 0.1, x + 0.4, 0.9))
        c.vwire("Metal4", x, 0.1, top, 0.8)


def bit_lines(c, switches):
    for bit in range(BITS):
        x = BIT_LINE_X[bit]
        c.vwire("Metal4", x, 0.0, switches[bit]["gate"].y2, 0.4)


def ports(c, rails, buses):
    for net in ("lp", "ln"):
        bus = buses[net]
        c.label("TopMetal1", net, Box(bus.x1, bus.y2 - 4.0, bus.x2, bus.y2))
    for bit in range(BITS):
        x = BIT_LINE_X[bit]
        c.label("Metal4", f"b{bit}", Box(x - 0.2, 0.0, x + 0.2, 0.4))
    c.label("Metal1", "vss", Box(rails["vss"].x1, rails["vss"].y1, rails["vss"].x1 + 1.0, rails["vss"].y2))
    c.label("Metal1", "vdd", Box(rails["vdd"].x1, rails["vdd"].y1, rails["vdd"].x1 + 1.0, rails["vdd"].y2))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build(path):
    c = Canvas("wt_bank")
    bottoms, fixed = rows()
    reach = bit_caps(c, bottoms)
    buses = tank_buses(c, bottoms, fixed, reach)
    fixed_caps(c, fixed, buses)
    switches = [switch(c, bit, y) for bit, y in enumerate(bottoms)]
    bias_resistors(c, switches)
    rails = inverters(c)
    supplies(c, rails, switches[-1]["a"].y2)
    bit_lines(c, switches)
    ports(c, rails, buses)
    c.write(path)


build(globals().get("out", "build/gds/wt_bank.gds"))
