# Input guard ring check: klayout -zz -r layout/check_guard.py -rd gds=build/gds/tia.gds
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import LAYERS

INPUTS = ("inp", "inn")
SUPPLY = "vss"

# minimum Activ width, rule Act.a of the kit
ACTIV_WIDTH = 0.15


class Undecided(Exception):
    pass


def microns(value, dbu):
    return "%g" % round(value * dbu, 4)


def where(point, dbu):
    return "(%s, %s)" % (microns(point.x, dbu), microns(point.y, dbu))


# Layout

def read(path):
    if not path:
        raise Undecided("no GDS given (-rd gds=FILE)")
    if not os.path.exists(path):
        raise Undecided("%s not found" % path)
    if not os.path.isfile(path):
        raise Undecided("%s is not a file" % path)
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise Undecided("%s is not a readable layout (%s)" % (path, str(error).split("\n")[0]))
    tops = layout.top_cells()
    if not tops:
        raise Undecided("%s has no top cell" % path)
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Undecided("%s has %d top cells (%s), not one" % (path, len(tops), names))
    top = tops[0]
    labels = {}
    for shape in top.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
        if shape.is_text():
            labels.setdefault(shape.text_string, []).append(shape.text.trans.disp)

    # the PCells' own shapes join the top cell, so every net and device is in one circuit
    top.flatten(-1, True)
    return layout, top, labels


# Devices and nets

def extract(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)

    activ, poly, cont = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
    psd, nwell, thick = drawn("pSD"), drawn("NWell"), drawn("ThickGateOx")
    metal1, via1, metal2 = drawn("Metal1"), drawn("Via1"), drawn("Metal2")
    marker = drawn("PolyRes") + drawn("RES")
    text = l2n.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "Metal1.text")

    # n+ is the Activ without pSD, as in the kit's LVS, and rppd bodies are no gates
    poly_con = poly - marker
    gate = poly_con & activ
    nactiv = (activ - psd) - nwell
    ngate = nactiv & gate & thick
    nsd = nactiv - gate
    ptap = ((activ & psd) - nwell) - poly
    bulk = activ - nwell

    extractor = db.DeviceExtractorMOS4Transistor("NMOS_HV")
    l2n.extract_devices(extractor, {"SD": nsd, "G": ngate, "P": poly_con, "W": bulk})
    for layer in (poly_con, nsd, ptap, cont, metal1, via1, metal2, bulk):
        l2n.connect(layer)
    for lower, upper in ((poly_con, cont), (nsd, cont), (ptap, cont),
                         (cont, metal1), (metal1, via1), (via1, metal2), (metal1, text)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    layers = {"ptap": ptap, "metal1": metal1, "cont": cont}
    return l2n, layers


def label_net(l2n, metal1, labels, name, dbu):
    """Net under a label, or the reason there is none."""
    if name not in labels:
        return None, "no %s label on Metal1.text" % name
    nets = {}
    for point in labels[name]:
        net = l2n.probe_net(metal1, point)
        if net is None:
            return None, "the %s label at %s is not on Metal1" % (name, where(point, dbu))
        nets[net.cluster_id] = net
    if len(nets) > 1:
        return None, "the %s labels sit on %d different nets" % (name, len(nets))
    return list(nets.values())[0], None


def input_gates(l2n, net, name):
    gates = db.Region()
    count = 0
    gate_terminal = db.DeviceClassMOS4Transistor.TERMINAL_G
    for terminal in net.each_terminal():
        device = terminal.device()
        if device.device_class().name != "NMOS_HV" or terminal.terminal_id() != gate_terminal:
            continue
        count += 1
        for region in l2n.shapes_of_terminal(terminal).values():
            gates += region
    if count == 0:
        raise Undecided("no HV nmos has its gate on %s" % name)
    return gates.merged()


# Ring

def holes_of(polygon):
    holes = db.Region()
    for index in range(polygon.holes()):
        holes.insert(db.Polygon([point for point in polygon.each_point_hole(index)]))
    return holes


def encloses(polygon, gates):
    return (gates - holes_of(polygon)).is_empty()


def inside_point(polygon):
    pieces = polygon.decompose_trapezoids()
    piece = max(pieces, key=lambda simple: simple.area())
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def ring_faults(l2n, layers, ring, vss, dbu):
    faults = []
    region = db.Region(ring)

    bare = (region - layers["metal1"]).merged()
    if bare.area() == region.area():
        faults.append("the p+ ring has no Metal1")
    elif not bare.is_empty():
        spot = bare.bbox().center()
        faults.append("Metal1 leaves the p+ ring bare near %s" % where(spot, dbu))

    if layers["cont"].inside(region).is_empty():
        faults.append("the p+ ring has no contacts")

    if vss is not None:
        net = l2n.probe_net(layers["ptap"], inside_point(ring))
        if net is None or net.cluster_id != vss.cluster_id:
            faults.append("the p+ ring is not tied to %s" % SUPPLY)
    return faults


def check(path):
    layout, top, labels = read(path)
    dbu = layout.dbu
    l2n, layers = extract(layout, top)

    nets = {}
    for name in INPUTS:
        net, reason = label_net(l2n, layers["metal1"], labels, name, dbu)
        if net is None:
            raise Undecided(reason)
        nets[name] = net
    if nets["inp"].cluster_id == nets["inn"].cluster_id:
        raise Undecided("inp and inn are labels of one net")
    gates = {name: input_gates(l2n, nets[name], name) for name in INPUTS}

    faults = []
    vss, reason = label_net(l2n, layers["metal1"], labels, SUPPLY, dbu)
    if vss is None:
        faults.append(reason)

    # A ring counts for an input when its hole holds every gate. The ring is
    # shrunk by just under half the minimum Activ width first, so a neck
    # narrower than Act.a or two pieces that touch at one corner leave it open.
    # Half of Act.a is no whole number of database units, so the shrink works
    # on a copy at twice the scale, where a 0.149 um neck closes and a
    # 0.150 um one stays open.
    pieces = layers["ptap"].merged(True, 0)
    double = db.ICplxTrans(2.0)
    doubled = pieces.transformed(double)
    reach = int(round(ACTIV_WIDTH / dbu)) - 1
    rings = []
    for core in doubled.sized(-reach).merged(True, 0).each():
        if core.holes() > 0:
            piece = next(doubled.interacting(db.Region(core)).each())
            rings.append((core, piece.transformed(double.inverted())))
    around = {name: [(core, piece) for core, piece in rings
                     if encloses(core, gates[name].transformed(double))]
              for name in INPUTS}
    both = [(core, piece) for core, piece in around["inp"]
            if encloses(core, gates["inn"].transformed(double))]
    if not both:
        if around["inp"] and around["inn"]:
            faults.append("inp and inn sit in separate p+ rings, not in one")
        elif around["inp"]:
            faults.append("the p+ ring encloses inp but not inn")
        elif around["inn"]:
            faults.append("the p+ ring encloses inn but not inp")
        else:
            faults += ["no closed p+ ring around %s" % name for name in INPUTS]
        return faults

    # of nested rings the one with the fewest faults is reported
    found = min((ring_faults(l2n, layers, piece, vss, dbu) for core, piece in both), key=len)
    return faults + found


def main(path):
    try:
        faults = check(path)
    except Undecided as reason:
        print("guard ring: cannot check, %s" % reason)
        return 2
    except Exception as error:
        first = str(error).split("\n")[0]
        print("guard ring: cannot check, the check stopped (%s: %s)" % (type(error).__name__, first))
        return 2
    if faults:
        for fault in faults:
            print("guard ring: %s" % fault)
        return 1
    print("guard ring: ok")
    return 0


sys.exit(main(globals().get("gds")))
