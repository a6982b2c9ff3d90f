"""Add the rhigh implant layers that Magic leaves out."""
import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()

# Collect the implant and salicide block of every rhigh instance
psd = db.Region()
salblock = db.Region()
for instance in top.each_inst():
    cell = layout.cell(instance.cell_index)
    if not cell.name.startswith("rhigh"):
        continue
    for region, layer in ((psd, PSD), (salblock, SALBLOCK)):
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        region.insert(shapes.transformed(instance.cplx_trans))
print(f"rhigh_layers: {psd.merged().count()} pSD areas over rhigh in {top.name}")

# Draw them as the kit's own rhigh cell does
top.shapes(layout.layer(*NSD)).insert(psd.merged())
top.shapes(layout.layer(*EXTBLOCK)).insert((psd + salblock).merged())
layout.write(target)
print(f"rhigh_layers: wrote {target}")
