# Small layouts for tests/guard.test: klayout -zz -r draw_cases.py -rd kit=KIT.json -rd out=FOLDER
import json
import os
import sys

import klayout.db as db

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "..", "..", "layout"))
from devices import Canvas, Mos, guard_ring, snap, use_kit, via

RING = 0.5
MARGIN = 0.6
GATE_Y = -0.79
PAD_OUT = 1.5
UNIT_X = {"inp": 0.0, "inn": 3.0}
FAR_X = 5.0
SLOT = 0.005


def fail(message):
    sys.stderr.write("draw_cases.py: %s\n" % message)
    sys.exit(1)


# Input devices

def draw_inputs(top, unit, positions):
    for x in positions.values():
        unit.draw(top.moved(x, 0.0), source_bar=False, drain_bar=False)


def ring_box(unit, positions, names):
    left = min(positions[name] for name in names)
    right = max(positions[name] for name in names) + unit.width
    return (snap(left - MARGIN), snap(-1.5), snap(right + MARGIN), snap(unit.finger + MARGIN))


# Guard ring, sources and oxide

def draw_ring(top, box):
    guard_ring(top, *box, RING)
    x1, y1, x2, y2 = box
    margin = RING + 0.3
    top.box("ThickGateOx", x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def tie_sources(top, unit, x, box):
    for x1, x2 in unit.strips("S"):
        top.box("Metal1", x + x1, unit.finger, x + x2, box[3])


# Gate lanes out to the labelled pads

def route_gates(top, unit, positions, with_vias=True):
    """inp leaves to the left and inn to the right, each ending on a Metal1 pad."""
    ends = {"inp": min(positions.values()) - MARGIN - RING - PAD_OUT,
            "inn": max(positions.values()) + unit.width + MARGIN + RING + PAD_OUT}
    pads = {}
    for name, x in positions.items():
        centre = x + unit.bar("G").center().x
        end = snap(ends[name])
        if with_vias:
            via(top, centre, GATE_Y, nx=2)
        top.box("Metal2", min(centre, end), GATE_Y - 0.16, max(centre, end), GATE_Y + 0.16)
        via(top, end, GATE_Y)
        pads[name] = (end, GATE_Y)
    return pads


def label_inputs(top, pads, names=("inp", "inn")):
    for name in names:
        top.label(name, *pads[name])


def label_vss(top, box):
    top.label("vss", (box[0] + box[2]) / 2, box[1] - RING / 2)


def vss_elsewhere(top, box):
    x, y = box[0] - 2.0, box[1] - 1.0
    top.box("Metal1", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    top.label("vss", x, y)


# Damage

def remove(top, names, area):
    """Clears an area of the top cell, taking out every contact it touches."""
    area = db.Region(area.to_itype(top.layout.dbu))
    for name in names:
        shapes = top.cell.shapes(top.layer(name))
        region = db.Region(shapes)
        region = region.not_interacting(area) if name == "Cont" else region - area
        shapes.clear()
        top.region(name, region)


def left_slot(box, height=SLOT):
    y = snap((box[1] + box[3]) / 2)
    return db.DPolygon(db.DBox(box[0] - RING - 0.1, y, box[0] + 0.1, y + height))


def ring_area(box):
    x1, y1, x2, y2 = box
    outer = db.DPolygon(db.DBox(x1 - RING, y1 - RING, x2 + RING, y2 + RING))
    outer.insert_hole(db.DBox(x1, y1, x2, y2))
    return outer


# Cases

def intact(top, unit):
    box = ring_box(unit, UNIT_X, UNIT_X)
    draw_inputs(top, unit, UNIT_X)
    draw_ring(top, box)
    for x in UNIT_X.values():
        tie_sources(top, unit, x, box)
    label_inputs(top, route_gates(top, unit, UNIT_X))
    label_vss(top, box)
    return box


def gap(top, unit):
    box = intact(top, unit)
    remove(top, ("Activ", "Metal1", "Cont"), left_slot(box))


def corner(top, unit):
    box = intact(top, unit)
    slot = left_slot(box, 0.2)
    remove(top, ("Activ", "Metal1", "Cont"), slot)
    x1, x2 = box[0] - RING, box[0]
    middle, y = snap((x1 + x2) / 2), slot.bbox().bottom

    # two steps across the slot, meeting at one point
    for name in ("Activ", "Metal1"):
        top.box(name, x1, y + 0.1, middle, y + 0.2)
        top.box(name, middle, y, x2, y + 0.1)


def narrowed(top, unit, width):
    box = intact(top, unit)
    slot = left_slot(box, 0.2).bbox()
    notch = db.DBox(slot.left, slot.bottom, box[0] - width, slot.top)
    remove(top, ("Activ", "Metal1", "Cont"), db.DPolygon(notch))


def neck(top, unit):
    narrowed(top, unit, 0.145)


def neck_at_limit(top, unit):
    narrowed(top, unit, 0.15)


def neck_just_under(top, unit):
    narrowed(top, unit, 0.149)


def metal_gap(top, unit):
    box = intact(top, unit)
    remove(top, ("Metal1",), left_slot(box))


def no_psd(top, unit):
    intact(top, unit)
    top.cell.shapes(top.layer("pSD")).clear()


def in_nwell(top, unit):
    x1, y1, x2, y2 = intact(top, unit)
    top.box("NWell", x1 - RING - 0.3, y2 - 0.1, x2 + RING + 0.3, y2 + RING + 0.3)


def thin_oxide(top, unit):
    intact(top, unit)
    top.cell.flatten(True)
    top.cell.shapes(top.layer("ThickGateOx")).clear()


def floating(top, unit):
    box = ring_box(unit, UNIT_X, UNIT_X)
    draw_inputs(top, unit, UNIT_X)
    draw_ring(top, box)
    label_inputs(top, route_gates(top, unit, UNIT_X))
    vss_elsewhere(top, box)


def one_input(top, unit):
    positions = {"inp": UNIT_X["inp"], "inn": FAR_X}
    box = ring_box(unit, positions, ["inp"])
    draw_inputs(top, unit, positions)
    draw_ring(top, box)
    tie_sources(top, unit, positions["inp"], box)
    label_inputs(top, route_gates(top, unit, positions))
    label_vss(top, box)


def two_rings(top, unit):
    positions = {"inp": UNIT_X["inp"], "inn": FAR_X}
    draw_inputs(top, unit, positions)
    for name in ("inp", "inn"):
        box = ring_box(unit, positions, [name])
        draw_ring(top, box)
        tie_sources(top, unit, positions[name], box)
        if name == "inp":
            label_vss(top, box)
    label_inputs(top, route_gates(top, unit, positions))


def no_metal(top, unit):
    box = ring_box(unit, UNIT_X, UNIT_X)
    draw_inputs(top, unit, UNIT_X)
    draw_ring(top, box)
    remove(top, ("Metal1",), ring_area(box))
    label_inputs(top, route_gates(top, unit, UNIT_X))
    vss_elsewhere(top, box)


def no_contacts(top, unit):
    box = intact(top, unit)
    remove(top, ("Cont",), ring_area(box))


def no_label(top, unit):
    box = ring_box(unit, UNIT_X, UNIT_X)
    draw_inputs(top, unit, UNIT_X)
    draw_ring(top, box)
    label_inputs(top, route_gates(top, unit, UNIT_X), names=["inp"])
    label_vss(top, box)


def no_inputs(top, unit):
    box = ring_box(unit, UNIT_X, UNIT_X)
    draw_inputs(top, unit, UNIT_X)
    draw_ring(top, box)
    label_inputs(top, route_gates(top, unit, UNIT_X, with_vias=False))
    label_vss(top, box)


CASES = [intact, gap, corner, neck, neck_at_limit, neck_just_under, metal_gap, no_psd, in_nwell, floating, one_input, two_rings,
         no_metal, no_contacts, no_label, no_inputs, thin_oxide]


def write(layout, folder, name):
    layout.write(os.path.join(folder, name + ".gds"))


def build(kit, folder):
    use_kit(kit)
    os.makedirs(folder, exist_ok=True)
    unit = Mos("n", 4.0, 0.45, 2)
    for case in CASES:
        layout = db.Layout()
        layout.technology_name = kit["technology"]
        layout.dbu = 0.001
        top = Canvas(layout, layout.create_cell("guard_" + case.__name__))
        case(top, unit)
        write(layout, folder, case.__name__)

    # a library with no cell at all, and one with a second top cell
    empty = db.Layout()
    empty.dbu = 0.001
    write(empty, folder, "empty")
    layout = db.Layout()
    layout.dbu = 0.001
    intact(Canvas(layout, layout.create_cell("guard_intact")), unit)
    Canvas(layout, layout.create_cell("spare")).box("Metal1", 0, 0, 1, 1)
    write(layout, folder, "two_tops")


def load_kit(path):
    if not path:
        fail("no kit file given (-rd kit=FILE)")
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        fail("cannot read kit file %s (%s)" % (path, error))


build(load_kit(globals().get("kit")), globals().get("out") or ".")
