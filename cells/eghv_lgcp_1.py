# The output stage (NAND of CLK, X2 and X4, and the GCLK inverter) is a group of its own at the left, so that
# the storage nets cross no more of the channel than in eghv_dlhq_1; order and flips from a seeded search of
# recipes through the generator, the narrowest that routed.
nmos = [["XMN8", "XMN9:flip", "XMN10:flip", "XMN15"],
        ["XMN11:flip", "XMN12", "XMN4"],
        ["XMN3", "XMN2:flip", "XMN1", "XMN5:flip", "XMN6"],
        ["XMN7:flip", "XMN14:flip", "XMN13"]]
pmos = [["XMP10:flip", "XMP8", "XMP9", "XMP15:flip"],
        ["XMP11:flip", "XMP12", "XMP4"],
        ["XMP3:flip", "XMP2:flip", "XMP1", "XMP5", "XMP6"],
        ["XMP7:flip", "XMP14:flip", "XMP13"]]
clock_gate = {"clock": "CLK", "enable": "GATE"}
function = {"GCLK": "CLK & IQ"}
