# Library PCells placed in a GDS, one line each: klayout -zz -r pcells.py -rd gds=FILE
import sys

import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
found = 0
for index in top.each_child_cell():
    cell = layout.cell(index)
    if not cell.is_pcell_variant():
        continue
    found += 1
    parameters = cell.pcell_parameters_by_name()
    count = sum(1 for instance in top.each_inst() if instance.cell_index == index)
    print("%s %s w=%s l=%s x%d" % (cell.library().name(), cell.basic_name(), parameters["w"], parameters["l"], count))
# without the kit's library on KLAYOUT_PATH the PCells read back as plain cells
if not found:
    sys.stderr.write("pcells.py: no PCell in %s (is KLAYOUT_PATH set?)\n" % gds)
    sys.exit(1)
