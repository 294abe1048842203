# The input PMOS sits in the VDDL island at the left. The thin NMOS of the input
# inverter faces it across the ring, and the two pull-downs flank the output NMOS.
island = ["XMP1"]
nmos = [["XMN1:flip", "XMN2:flip", "XMN8", "XMN3"]]
pmos = ["XMP6:flip", "XMP10", "XMP4", "XMP2", "XMP3:flip", "XMP5:flip", "XMP11:flip", "XMP7", "XMP8"]
function = {"X": "A"}
supply = {"A": "VDDL"}
