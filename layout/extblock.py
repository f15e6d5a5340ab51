# EXTBlock over every poly resistor in the core's GDS, rewritten in place (klayout -b -rd gds=FILE)
# Magic writes rppd as PolyRes with GatPoly heads but no EXTBlock, and without EXTBlock it
# reads the same GDS back as plain poly, so LVS would lose every resistor. It does write the
# EXTBlock and RES of rsil itself, and the block drawn here covers that one exactly.
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if body.is_empty():
    raise RuntimeError(f"{gds} holds no PolyRes")

# the kit's rppd cell puts EXTBlock 0.18 um around the body and its contact heads
block = (body + poly.interacting(body)).merged().sized(round(0.18 / layout.dbu)).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print(f"EXTBlock over {block.count()} resistors in {gds}")
