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
        # KLayout exits 0 on sys.exit with a message, so the message is printed and the code given apart.
        print("fix_rhigh: resistor body in cell %s, which is no rppd_ or rhigh_ cell, in %s" % (cell, source), file=sys.stderr)
        sys.exit(1)
    bodies[kind].insert(shapes.shape().polygon.transformed(shapes.trans()))
    shapes.next()
# A cell drawn without any resistor generator is written as it is; a generator's cell with no body is an error.
generators = [cell.name for cell in layout.each_cell() if cell.name.startswith(("rppd_", "rhigh_"))]
if not generators:
    layout.write(target)
    print("fix_rhigh: no rppd or rhigh cell in %s, written unchanged to %s" % (source, target))
    sys.exit(0)
if all(found.is_empty() for found in bodies.values()):
    print("fix_rhigh: rppd or rhigh cells but no body (PolyRes 128/0) in %s" % source, file=sys.stderr)
    sys.exit(1)

poly = (region(GATPOLY) + bodies["rppd"] + bodies["rhigh"]).merged()
grow = int(round(GROW_UM / layout.dbu))
cover = {kind: poly.interacting(found).sized(grow).merged() for kind, found in bodies.items()}

top.shapes(layout.layer(*EXTBLOCK)).insert((cover["rppd"] + cover["rhigh"]).merged())
top.shapes(layout.layer(*NSD)).insert(cover["rhigh"])

layout.write(target)
print("fix_rhigh: %d rppd and %d rhigh outlines covered in %s" % (cover["rppd"].count(), cover["rhigh"].count(), target))
