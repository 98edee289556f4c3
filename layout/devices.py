# Drawing helpers for SG13G2 layouts built from SG13_dev PCells
import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "PolyRes": (128, 0),
    "RES": (24, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

# Rules
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
VIA = 0.19
VIA_SPACE = 0.22
VIA_PAD = 0.05
PSD_OVER_ACTIV = 0.03
RES_BODY = 0.5

# Transistor block, in the PCell's frame
STRIP_OFFSET = 0.07
POLY_TO_CONT = 0.11
POLY_END = 0.18
GATE_POLY = (-0.94, -0.64)
GATE_PAD = (-0.92, -0.66)
GATE_CONT = (-0.87, -0.71)
DRAIN_BAR = (-0.46, -0.20)
SOURCE_BAR = (0.20, 0.46)


def um(value):
    return "%gu" % value


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


class Canvas:
    """A cell seen through a transformation, so that one half can be drawn and mirrored."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DCplxTrans()

    def moved(self, x=0.0, y=0.0, mirror_x=False, mirror_y=False):
        local = db.DCplxTrans(1, 0, False, x, y)
        if mirror_x:
            local = local * db.DCplxTrans(1, 180, True, 0, 0)
        if mirror_y:
            local = local * db.DCplxTrans(1, 0, True, 0, 0)
        return Canvas(self.layout, self.cell, self.trans * local)

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name)).insert(shape.transformed(self.trans))

    def region(self, name, region):
        shapes = self.cell.shapes(self.layer(name))
        trans = db.ICplxTrans(self.trans.to_itrans(self.layout.dbu))
        for polygon in region.each():
            shapes.insert(polygon.transformed(trans))

    def place(self, variant, x=0.0, y=0.0):
        placement = self.trans * db.DCplxTrans(1, 0, False, x, y)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), placement))

    def pcell(self, kind, params, x=0.0, y=0.0):
        variant = pcell(self.layout, kind, params)
        self.place(variant, x, y)
        return variant

    def label(self, text, x, y, layer="Metal1.text"):
        spot = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layer(layer)).insert(db.DText(text, db.DTrans(db.DVector(spot.x, spot.y))))


# PCell library and names, as the kit module of platiq gives them
KIT = {}


def use_kit(facts):
    KIT.update(facts)


def pcell(layout, kind, params):
    library, name = KIT["library"], KIT[kind]
    variant = layout.create_cell(name, library, params)
    if variant is None:
        raise RuntimeError("the %s library has no PCell %s (is KLAYOUT_PATH set?)" % (library, name))
    return variant


def spread(start, end, size, space):
    """Positions of as many squares as fit between start and end, centred."""
    count = max(1, int((end - start + space) / (size + space) + 1e-6))
    used = count * size + (count - 1) * space
    first = start + (end - start - used) / 2
    return [snap(first + index * (size + space)) for index in range(count)]


def via(canvas, xc, yc, nx=1, ny=1):
    """Via1 array centred on a point, with Metal1 and Metal2 pads."""
    pitch = VIA + VIA_SPACE
    width = nx * VIA + (nx - 1) * VIA_SPACE
    height = ny * VIA + (ny - 1) * VIA_SPACE
    x1, y1 = snap(xc - width / 2), snap(yc - height / 2)
    for name in ("Metal1", "Metal2"):
        canvas.box(name, x1 - VIA_PAD, y1 - VIA_PAD, x1 + width + VIA_PAD, y1 + height + VIA_PAD)
    for i in range(nx):
        for j in range(ny):
            x, y = x1 + i * pitch, y1 + j * pitch
            canvas.box("Via1", x, y, x + VIA, y + VIA)


def vias_across(width):
    """How many vias fit side by side on a pad of this width."""
    return max(1, int((width - 2 * VIA_PAD + VIA_SPACE) / (VIA + VIA_SPACE) + 1e-6))


class Mos:
    """A thick-oxide transistor block in the PCell's frame.

    The Activ runs from (0, 0) to (width, finger), and contact strip i is a
    source for even i and a drain for odd i.  Drains join on a bar under the
    Activ, sources on a bar over it, and the gates on a poly bar below the
    drain bar that carries a Metal1 gate pad.
    """

    def __init__(self, kind, w, l, ng):
        self.kind = kind
        self.w, self.l, self.ng = w, l, ng
        self.finger = snap(w / ng)
        # the PCell drops its contacts below 0.3 um or off the 10 nm grid
        if self.finger < 0.3 or abs(self.finger * 100 - round(self.finger * 100)) > 1e-6:
            raise ValueError("a finger of %g um (w=%g, ng=%d) gets no contacts" % (self.finger, w, ng))
        self.pitch = snap(CONT + 2 * POLY_TO_CONT + l)
        self.width = snap(2 * CONT_IN_ACTIV + CONT + ng * self.pitch)

    def strip(self, index):
        x = snap(STRIP_OFFSET + index * self.pitch)
        return x, x + CONT

    def strips(self, role):
        first = 0 if role == "S" else 1
        return [self.strip(i) for i in range(first, self.ng + 1, 2)]

    def gate(self, index):
        x = snap(STRIP_OFFSET + CONT + POLY_TO_CONT + index * self.pitch)
        return x, snap(x + self.l)

    def gate_x(self):
        """Centre of the first gate contact, where a gate stub leaves the pad."""
        return snap(sum(self.gate(0)) / 2)

    def bar(self, role):
        """Box of the source ('S'), drain ('D') or gate ('G') bar."""
        if role == "G":
            first = sum(self.gate(0)) / 2
            last = sum(self.gate(self.ng - 1)) / 2
            return db.DBox(snap(first - CONT / 2 - VIA_PAD), GATE_PAD[0],
                           snap(last + CONT / 2 + VIA_PAD), GATE_PAD[1])
        strips = self.strips(role)
        if role == "D":
            y1, y2 = DRAIN_BAR
        else:
            y1, y2 = self.finger + SOURCE_BAR[0], self.finger + SOURCE_BAR[1]
        x1, x2 = strips[0][0], strips[-1][1]
        if len(strips) == 1:
            centre = (x1 + x2) / 2
            x1, x2 = centre - 0.105, centre + 0.105
        return db.DBox(x1, y1, x2, y2)

    def draw(self, canvas, source_bar=True, drain_bar=True):
        kind = "nmos" if self.kind == "n" else "pmos"
        canvas.pcell(kind, {"w": um(self.w), "l": um(self.l), "ng": self.ng})
        if drain_bar:
            bar = self.bar("D")
            canvas.box("Metal1", bar.left, bar.bottom, bar.right, bar.top)
            for x1, x2 in self.strips("D"):
                canvas.box("Metal1", x1, bar.bottom, x2, 0.0)
        if source_bar:
            bar = self.bar("S")
            canvas.box("Metal1", bar.left, bar.bottom, bar.right, bar.top)
            for x1, x2 in self.strips("S"):
                canvas.box("Metal1", x1, self.finger, x2, bar.top)
        self.draw_gate(canvas)

    def draw_gate(self, canvas):
        first, last = self.gate(0)[0], self.gate(self.ng - 1)[1]
        canvas.box("GatPoly", first, GATE_POLY[0], last, GATE_POLY[1])
        for index in range(self.ng):
            x1, x2 = self.gate(index)
            canvas.box("GatPoly", x1, GATE_POLY[1], x2, -POLY_END)
            centre = (x1 + x2) / 2
            canvas.box("Cont", centre - CONT / 2, GATE_CONT[0], centre + CONT / 2, GATE_CONT[1])
        pad = self.bar("G")
        canvas.box("Metal1", pad.left, pad.bottom, pad.right, pad.top)


class Resistor:
    """A straight rppd or rhigh, with its two Metal1 heads read back from the PCell."""

    def __init__(self, layout, kind, w, l):
        self.kind, self.w, self.l = kind, w, l
        # the PCell draws any size, but DRC wants the body 0.5 um wide and long
        if min(w, l) < RES_BODY:
            raise ValueError("a %s body of w=%g, l=%g um is under the %g um that DRC allows" % (kind, w, l, RES_BODY))
        self.cell = pcell(layout, kind, {"w": um(w), "l": um(l), "b": 0})
        number, datatype = LAYERS["Metal1"]
        metal = db.Region(self.cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        heads = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in metal.each()),
                       key=lambda box: box.bottom)
        if len(heads) != 2:
            raise RuntimeError("the %s PCell drew %d Metal1 heads, not 2" % (KIT[kind], len(heads)))
        self.bottom_head, self.top_head = heads


def guard_ring(canvas, x1, y1, x2, y2, width):
    """Closed p+ ring with contacts and Metal1 around the box (x1, y1, x2, y2)."""
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    ring = db.Region(db.DBox(*outer).to_itype(canvas.layout.dbu))
    ring -= db.Region(db.DBox(x1, y1, x2, y2).to_itype(canvas.layout.dbu))
    canvas.region("Activ", ring)
    canvas.region("Metal1", ring)
    canvas.region("pSD", ring.sized(int(round(PSD_OVER_ACTIV / canvas.layout.dbu))))

    middle = width / 2
    margin = CONT_IN_ACTIV + 0.1
    for y in (y1 - middle, y2 + middle):
        for x in spread(outer[0] + margin, outer[2] - margin, CONT, CONT_SPACE):
            canvas.box("Cont", x, y - CONT / 2, x + CONT, y + CONT / 2)
    for x in (x1 - middle, x2 + middle):
        for y in spread(y1 + 0.2, y2 - 0.2, CONT, CONT_SPACE):
            canvas.box("Cont", x - CONT / 2, y, x + CONT / 2, y + CONT)
