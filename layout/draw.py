# ------------------------------------------------------------------------------
# draw.py    Drawing helpers around the kit's PCells
# ------------------------------------------------------------------------------

import os

import pya

GRID = 0.005

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {
    "Metal1": "Via1",
    "Metal2": "Via2",
    "Metal3": "Via3",
    "Metal4": "Via4",
    "Metal5": "TopVia1",
}

# cut size, space in large arrays, enclosure by the layer below and the one above
CUT_RULES = {
    "Cont":    (0.16, 0.20, 0.07, 0.05),
    "Via1":    (0.19, 0.29, 0.05, 0.05),
    "Via2":    (0.19, 0.29, 0.05, 0.05),
    "Via3":    (0.19, 0.29, 0.05, 0.05),
    "Via4":    (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}

MIN_WIDTH = {
    "Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20,
    "Metal5": 0.20, "TopMetal1": 1.64,
}

# the PCells draw contacts 0.16 wide, 0.11 from the gate and 0.07 inside Activ
STRIP = 0.16
GATE_TO_STRIP = 0.11
ACTIV_OVER_CONT = 0.07
POLY_END = 0.18
GATE_BAR = 0.38


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    """A PCell parameter as the kit wants it, a string such as '2.5u'."""
    return f"{snap(value):g}u"


class Box:
    """Corners of a rectangle in um."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((x1, x2))
        self.y1, self.y2 = sorted((y1, y2))

    @property
    def xc(self):
        return (self.x1 + self.x2) / 2

    @property
    def yc(self):
        return (self.y1 + self.y2) / 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


def schematic(path):
    """Sizes of every device in a SPICE subcircuit, in um, by instance name."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}
    sizes = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = {}
        for word in words[1:]:
            if "=" not in word:
                continue
            key, value = word.split("=", 1)
            number = value.rstrip("unm")
            if key == "ng":
                params[key] = int(value)
            else:
                params[key] = float(number) * scale[value[len(number):]]
        sizes[words[0].lower()] = params
    return sizes


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, layer, x1, y1, x2, y2):
        box = Box(snap(x1), snap(y1), snap(x2), snap(y2))
        self.top.shapes(self.layer(layer)).insert(pya.DBox(box.x1, box.y1, box.x2, box.y2))
        return box

    def hwire(self, layer, x1, x2, y, width):
        return self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        return self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def cuts(self, cut, x1, y1, x2, y2):
        """Centres an array of cuts in a box that already allows for enclosure."""
        size, space, _, _ = CUT_RULES[cut]
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        if nx * ny <= 9 or min(nx, ny) < 3:
            pitch = size + {"Cont": 0.18, "TopVia1": 0.42}.get(cut, 0.22)
            nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
            ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        span_x = nx * size + (nx - 1) * (pitch - size)
        span_y = ny * size + (ny - 1) * (pitch - size)
        x0 = snap((x1 + x2 - span_x) / 2)
        y0 = snap((y1 + y2 - span_y) / 2)
        for i in range(nx):
            for j in range(ny):
                x = snap(x0 + i * pitch)
                y = snap(y0 + j * pitch)
                self.rect(cut, x, y, x + size, y + size)

    def via(self, lower, upper, box):
        """Metal on every level from lower to upper over box, joined by cut arrays."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            metal = METALS[index]
            grow = max(0.0, (MIN_WIDTH[metal] - min(box.width, box.height)) / 2)
            self.rect(metal, box.x1 - grow, box.y1 - grow, box.x2 + grow, box.y2 + grow)
        for index in range(first, last):
            cut = CUT_ABOVE[METALS[index]]
            _, _, below, above = CUT_RULES[cut]
            inset = max(below, above)
            self.cuts(cut, box.x1 + inset, box.y1 + inset, box.x2 - inset, box.y2 - inset)

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        """Places a kit PCell with its origin at (x, y), turned by a multiple of 90 degrees."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        transform = pya.DTrans(rotation // 90, mirror, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return cell

    def label(self, metal, net, box):
        """A port: pin shape and text on the metal, in the top cell."""
        number, _ = LAYERS[metal]
        pin = self.layout.layer(number, 2)
        text = self.layout.layer(number, 25)
        self.top.shapes(pin).insert(pya.DBox(box.x1, box.y1, box.x2, box.y2))
        for layer in (pin, text):
            self.top.shapes(layer).insert(pya.DText(net, pya.DTrans(snap(box.xc), snap(box.yc))))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


def mim(canvas, x, y, w, l):
    """A cap_cmim with its MIM at (x, y); returns the MIM and the top plate.

    The PCell insets its TopMetal1 plate from the MIM edge by a size-dependent
    amount, so wiring must land on the returned plate, not on the MIM edge.
    """
    cell = canvas.pcell("cmim", {"w": um(w), "l": um(l)}, x, y)
    layer = canvas.layout.layer(*LAYERS["TopMetal1"])
    plate = pya.Region(cell.begin_shapes_rec(layer)).bbox().to_dtype(canvas.layout.dbu)
    return Box(x, y, x + w, y + l), Box(x + plate.left, y + plate.bottom, x + plate.right, y + plate.top)


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

def mos_length(l, ng):
    """Length of a MOS PCell's Activ along its fingers."""
    return snap(ng * (STRIP + 2 * GATE_TO_STRIP + l) + STRIP + 2 * ACTIV_OVER_CONT)


class Mos:
    """A multi-finger sg13_lv PCell with its gate and strip geometry.

    The PCell puts its origin at the lower left corner of Activ, with vertical
    gate fingers. Strips of even index are sources, odd ones drains; flip
    mirrors the device about its own vertical axis, so strip 0 is on the right.
    """

    def __init__(self, canvas, kind, x, y, w, l, ng, flip=False):
        self.canvas = canvas
        self.kind = kind
        self.w, self.l, self.ng = w, l, ng
        self.finger = snap(w / ng)
        assert self.finger >= 0.3, "the PCell offsets fingers under 0.3 um, which this geometry ignores"
        self.x, self.y = snap(x), snap(y)
        self.flip = flip
        self.pitch = STRIP + 2 * GATE_TO_STRIP + l
        self.length = mos_length(l, ng)
        params = {"w": um(w), "l": um(l), "ng": ng}
        if flip:
            canvas.pcell(kind, params, self.x + self.length, self.y, rotation=180, mirror=True)
        else:
            canvas.pcell(kind, params, self.x, self.y)
        self.bottom = self.y
        self.top = self.y + self.finger
        self.left = self.x
        self.right = self.x + self.length

    def _x(self, offset):
        return self.x + (self.length - offset if self.flip else offset)

    def strip_x(self, index):
        return self._x(ACTIV_OVER_CONT + index * self.pitch + STRIP / 2)

    def gate_x(self, index):
        start = ACTIV_OVER_CONT + STRIP + GATE_TO_STRIP + index * self.pitch
        return tuple(sorted((self._x(start), self._x(start + self.l))))

    def strips(self, which):
        first = {"S": 0, "D": 1, "all": 0}[which]
        step = 1 if which == "all" else 2
        return list(range(first, self.ng + 1, step))

    def gate_bar(self, side="top"):
        """Poly bar over the finger ends, contacted to a Metal1 bar; returns the bar."""
        c = self.canvas
        left = min(self.gate_x(0)[0], self.gate_x(self.ng - 1)[0])
        right = max(self.gate_x(0)[1], self.gate_x(self.ng - 1)[1])
        if right - left < 0.5:
            middle = (left + right) / 2
            left, right = middle - 0.25, middle + 0.25
        if side == "top":
            y1 = self.top + POLY_END
            poly = Box(left, y1, right, y1 + GATE_BAR)
            for index in range(self.ng):
                gx1, gx2 = self.gate_x(index)
                c.rect("GatPoly", gx1, self.top, gx2, y1 + 0.01)
        else:
            y2 = self.bottom - POLY_END
            poly = Box(left, y2 - GATE_BAR, right, y2)
            for index in range(self.ng):
                gx1, gx2 = self.gate_x(index)
                c.rect("GatPoly", gx1, y2 - 0.01, gx2, self.bottom)
        c.rect("GatPoly", poly.x1, poly.y1, poly.x2, poly.y2)
        c.cuts("Cont", poly.x1 + 0.09, poly.y1 + 0.09, poly.x2 - 0.09, poly.y2 - 0.09)
        return c.rect("Metal1", poly.x1, poly.y1 + 0.04, poly.x2, poly.y2 - 0.04)

    def strap(self, which, y1, y2, metal="Metal2"):
        """Joins the chosen strips over [y1, y2] by a horizontal bar on metal."""
        c = self.canvas
        xs = [self.strip_x(index) for index in self.strips(which)]
        for x in xs:
            c.rect("Metal1", x - 0.11, y1, x + 0.11, y2)
            c.cuts("Via1", x - 0.095, y1 + 0.05, x + 0.095, y2 - 0.05)
        x1, x2 = min(xs) - 0.11, max(xs) + 0.11
        bar = c.rect("Metal2", x1, y1, x2, y2)
        if metal != "Metal2":
            for x in xs:
                c.via("Metal2", metal, Box(x - 0.11, y1, x + 0.11, y2))
            bar = c.rect(metal, x1, y1, x2, y2)
        return bar

    def extend(self, which, y, width=0.6):
        """Runs the chosen strips on Metal1 past the finger ends to a bar at y."""
        c = self.canvas
        xs = [self.strip_x(index) for index in self.strips(which)]
        for x in xs:
            if y < self.bottom:
                c.rect("Metal1", x - STRIP / 2, y, x + STRIP / 2, self.bottom + 0.01)
            else:
                c.rect("Metal1", x - STRIP / 2, self.top - 0.01, x + STRIP / 2, y)
        x1 = min(min(xs) - STRIP / 2, self.left)
        x2 = max(max(xs) + STRIP / 2, self.right)
        if y < self.bottom:
            return c.rect("Metal1", x1, y - width, x2, y)
        return c.rect("Metal1", x1, y, x2, y + width)


def shared_gate_bar(canvas, below, above):
    """One contacted poly bar between two rows of devices on the same gate net.

    The rows below face the bar with their tops and the rows above with their
    bottoms, each POLY_END away. The rows may differ in length; one bar and one
    cut array span both, since overlapping bars would give uneven contacts.
    Returns the Metal1 over the bar.
    """
    c = canvas
    y1 = below[0].top + POLY_END
    y2 = y1 + GATE_BAR
    assert all(abs(unit.top + POLY_END - y1) < 1e-6 for unit in below)
    assert all(abs(unit.bottom - POLY_END - y2) < 1e-6 for unit in above)
    edges = []
    for unit in below:
        for index in range(unit.ng):
            gx1, gx2 = unit.gate_x(index)
            c.rect("GatPoly", gx1, unit.top, gx2, y1 + 0.01)
            edges += [gx1, gx2]
    for unit in above:
        for index in range(unit.ng):
            gx1, gx2 = unit.gate_x(index)
            c.rect("GatPoly", gx1, y2 - 0.01, gx2, unit.bottom)
            edges += [gx1, gx2]
    poly = c.rect("GatPoly", min(edges), y1, max(edges), y2)
    c.cuts("Cont", poly.x1 + 0.09, poly.y1 + 0.09, poly.x2 - 0.09, poly.y2 - 0.09)
    return c.rect("Metal1", poly.x1, poly.y1 + 0.04, poly.x2, poly.y2 - 0.04)


# ------------------------------------------------------------------------------
# Taps and small gates
# ------------------------------------------------------------------------------

def ptap(canvas, x, y, width, height=1.0):
    """Substrate tie of the kit, with its Metal1 returned."""
    canvas.pcell("ptap1", {"w": um(width), "l": um(height)}, x, y)
    return canvas.rect("Metal1", x + 0.08, y + 0.03, x + width - 0.08, y + height - 0.03)


def ntap(canvas, x, y, width, height=1.0):
    """Well tie of the kit. At least 1 um both ways, so its nBuLay meets NBL.a."""
    canvas.pcell("ntap1", {"w": um(width), "l": um(height)}, x, y)
    return canvas.rect("Metal1", x + 0.08, y + 0.03, x + width - 0.08, y + height - 0.03)


class Column:
    """nMOS below a pMOS, one poly gate through both.

    y is the bottom of the substrate tie under the column, whose top lies 1 um
    higher. The pMOS starts 4.2 um above y for every nMOS up to 1 um wide, so
    columns of a row share their ties; the well tie lies 1 um above the pMOS.
    Strip 0 of each device is its source, run to the tie when rail is set.
    The input is a Metal1 pad left of the gate.
    """

    def __init__(self, canvas, x, y, wn, wp, l=0.13, nmos_rail=True, pmos_rail=True):
        c = canvas
        self.nmos = Mos(c, "nmos", x, y + 1.6, wn, l, 1)
        self.pmos = Mos(c, "pmos", x, y + 4.2, wp, l, 1)
        self.tap_top = self.pmos.top + 1.0
        if nmos_rail:
            self.nmos.extend("S", y + 0.5, 0.2)
        if pmos_rail:
            self.pmos.extend("S", self.tap_top + 0.3, 0.2)

        gx1, gx2 = self.nmos.gate_x(0)
        c.rect("GatPoly", gx1, self.nmos.top, gx2, self.pmos.bottom)
        stub = (self.nmos.top + self.pmos.bottom) / 2
        c.rect("GatPoly", gx1 - 0.75, stub - 0.2, gx2, stub + 0.2)
        c.cuts("Cont", gx1 - 0.68, stub - 0.08, gx1 - 0.52, stub + 0.08)
        self.input = c.rect("Metal1", gx1 - 0.8, stub - 0.2, gx1 - 0.4, stub + 0.2)

    def node(self, device, index, y1=None, y2=None):
        """Metal1 over one strip, widened to take a via, between y1 and y2."""
        mos = getattr(self, device)
        x = mos.strip_x(index)
        y1 = mos.bottom if y1 is None else y1
        y2 = mos.top if y2 is None else y2
        return mos.canvas.rect("Metal1", x - 0.11, y1, x + 0.11, y2)


def tie_rows(canvas, x1, x2, y, tap_top):
    """Shared ties of a row of columns, with the well over the pMOS."""
    vss = ptap(canvas, x1, y, x2 - x1)
    vdd = ntap(canvas, x1, tap_top, x2 - x1)
    canvas.rect("NWell", x1 - 0.3, tap_top - 2.4, x2 + 0.3, tap_top + 1.3)
    return vss, vdd


class Inverter(Column):
    """A column whose drains are joined by a Metal1 line, the output."""

    def __init__(self, canvas, x, y, wn, wp, l=0.13):
        super().__init__(canvas, x, y, wn, wp, l)
        xd = self.nmos.strip_x(1)
        self.output = canvas.rect("Metal1", xd - 0.11, self.nmos.top - 0.3, xd + 0.11, self.pmos.bottom + 0.3)
