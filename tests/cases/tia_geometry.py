# Figures of a drawn tia cell for the tests: klayout -zz -r tia_geometry.py -rd gds=FILE
import sys

import klayout.db as db


def fail(message):
    sys.stderr.write("tia_geometry.py: %s\n" % message)
    sys.exit(1)


layout = db.Layout()
try:
    layout.read(gds)
except Exception as error:
    fail("cannot read %s (%s)" % (gds, error))
top = layout.top_cell()
if top is None:
    fail("%s holds no cell" % gds)


def layer(number, datatype=0):
    return layout.layer(number, datatype)


def region(cell, index, recursive=True):
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def um(value):
    return value * layout.dbu


# Resistor heads and the substrate rail, read before flattening. Without the
# kit's library the PCells read back as plain cells named after their PCell.
heads = []
rail = None
for instance in top.each_inst():
    cell = instance.cell
    name = cell.name.split("$")[0]
    if name in ("rppd", "rhigh"):
        for polygon in region(cell, layer(8)).merged().each():
            heads.append(instance.cplx_trans * polygon.bbox().center())
    elif name == "ptap1":
        rail = region(cell, layer(1)).bbox().transformed(instance.cplx_trans)
if rail is None:
    fail("%s has no ptap1 rail" % gds)
ring = region(top, layer(1), recursive=False)
if ring.is_empty():
    fail("%s has no guard ring Activ in its top cell" % gds)

box = top.dbbox()
print("box %.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top))
print("rail over ring %.3f" % um(rail.bottom - ring.bbox().top))
oxide = region(top, layer(44)).merged()
print("oxide gaps %d" % oxide.space_check(int(round(0.86 / layout.dbu))).count())

# Metal1 islands under the 0.09 um2 of M1.d
top.flatten(True)
islands = region(top, layer(8)).merged()
print("small metal1 %d" % sum(1 for polygon in islands.each() if um(um(polygon.area())) < 0.09))

# resistor heads on the metal net of each output label
netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
metal1 = netlist.make_layer(layer(8), "metal1")
via1 = netlist.make_layer(layer(19), "via1")
metal2 = netlist.make_layer(layer(10), "metal2")
labels = netlist.make_text_layer(layer(8, 25), "labels")
for part in (metal1, via1, metal2):
    netlist.connect(part)
netlist.connect(metal1, via1)
netlist.connect(via1, metal2)
netlist.connect(metal1, labels)
netlist.extract_netlist()
spots = {}
for shape in top.shapes(layer(8, 25)).each():
    if shape.is_text():
        spots[shape.text.string] = shape.text.trans.disp
for port in ("outp", "outn"):
    if port not in spots:
        fail("%s has no %s label" % (gds, port))
    net = netlist.probe_net(metal1, db.Point(spots[port].x, spots[port].y))
    if net is None:
        fail("%s: the %s label lies on no Metal1" % (gds, port))
    count = 0
    for head in heads:
        other = netlist.probe_net(metal1, head)
        count += other is not None and other.cluster_id == net.cluster_id
    print("%s heads %d" % (port, count))
