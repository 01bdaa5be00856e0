import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(source)
top = layout.top_cell()

poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))

# EXTBLOCK OVER EACH RESISTOR
# Heads and body together, 0.18 um beyond the poly, as the kit's rppd PCell draws it. Magic
# writes the body on PolyRes alone and only the heads on GatPoly.
bodies = (poly + marker).merged().interacting(marker)
if bodies.is_empty():
    raise RuntimeError("no rppd found in " + source)
top.shapes(layout.layer(*EXTBLOCK)).insert(bodies.sized(int(round(0.18 / layout.dbu))).merged())

layout.write(target)
