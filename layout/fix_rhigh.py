# Adds EXTBlock (111/0) and nSD (7/0) over every rhigh resistor, which Magic writes without them.
# Run as: klayout -zz -rd source=RAW.gds -rd target=OUT.gds -r layout/fix_rhigh.py
import sys
import pya

GATPOLY = (5, 0)
POLYRES = (128, 0)
ADDED = [(111, 0), (7, 0)]
GROW_UM = 0.18  # the PCell's pSD and nSD overlap of the resistor poly

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()

def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer)))

bodies = region(POLYRES)
if bodies.is_empty():
    sys.exit("fix_rhigh: no rhigh body (PolyRes 128/0) in %s" % source)

resistors = (region(GATPOLY) + bodies).merged().interacting(bodies)
cover = resistors.sized(int(round(GROW_UM / layout.dbu))).merged()
for layer in ADDED:
    top.shapes(layout.layer(*layer)).insert(cover)

layout.write(target)
print("fix_rhigh: %d resistor outlines covered in %s" % (cover.count(), target))
