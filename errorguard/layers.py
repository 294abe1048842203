"""SG13G2 layers used by the generator, by the kit's names."""

DRAWING, PIN, TEXT = 0, 2, 25

Activ = (1, DRAWING)
GatPoly = (5, DRAWING)
Cont = (6, DRAWING)
nSD = (7, DRAWING)
Metal1 = (8, DRAWING)
Metal1_pin = (8, PIN)
Metal1_text = (8, TEXT)
Metal2 = (10, DRAWING)
Metal2_pin = (10, PIN)
Metal2_text = (10, TEXT)
pSD = (14, DRAWING)
Via1 = (19, DRAWING)
NWell = (31, DRAWING)
ThickGateOx = (44, DRAWING)
prBoundary = (189, DRAWING)

# LEF names of the routing layers
LEF_NAMES = {Metal1: "Metal1", Metal2: "Metal2"}
