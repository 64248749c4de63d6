# Adds EXTBlock (111/0) over every rppd and rhigh resistor and nSD (7/0) over every rhigh, which Magic writes without them.
# Run as: klayout -zz -rd source=RAW.gds -rd target=OUT.gds -r layout/fix_rhigh.py
import sys
import pya

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW_UM = 0.18  # the PCell's pSD and nSD overlap of the resistor poly

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()

def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer)))

# Magic writes rppd and rhigh alike, so the kind is read from the name of the generator's cell that
# holds the body (rppd_..., rhigh_...), as the layout scripts name them.
bodies = {"rppd": pya.Region(), "rhigh": pya.Region()}
shapes = top.begin_shapes_rec(layout.layer(*POLYRES))
while not shapes.at_end():
    cell = shapes.cell().name
    kind = next((name for name in bodies if cell.startswith(name + "_")), None)
    if kind is None:
        sys.exit("fix_rhigh: resistor body in cell %s, which is no rppd_ or rhigh_ cell, in %s" % (cell, source))
    bodies[kind].insert(shapes.shape().polygon.transformed(shapes.trans()))
    shapes.next()
# A cell without resistors (the comparator) passes unchanged. A generator cell whose body is missing
# means that Magic wrote the body on another layer, and stops the build.
resistor_cells = [cell.name for cell in layout.each_cell() if cell.name.startswith(("rppd_", "rhigh_"))]
if all(found.is_empty() for found in bodies.values()):
    if resistor_cells:
        sys.exit("fix_rhigh: no rppd or rhigh body (PolyRes 128/0) in %s, which holds %s" % (source, resistor_cells[0]))
    layout.write(target)
    print("fix_rhigh: no resistor in %s, written unchanged to %s" % (source, target))
    sys.exit(0)

poly = (region(GATPOLY) + bodies["rppd"] + bodies["rhigh"]).merged()
grow = int(round(GROW_UM / layout.dbu))
cover = {kind: poly.interacting(found).sized(grow).merged() for kind, found in bodies.items()}

top.shapes(layout.layer(*EXTBLOCK)).insert((cover["rppd"] + cover["rhigh"]).merged())
top.shapes(layout.layer(*NSD)).insert(cover["rhigh"])

layout.write(target)
print("fix_rhigh: %d rppd and %d rhigh outlines covered in %s" % (cover["rppd"].count(), cover["rhigh"].count(), target))
