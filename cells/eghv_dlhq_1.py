# X1 and X2 drain into the left group and X3 and X4 into the right one, so each charge-sharing
# pair has the clock and input inverters and two ring columns between its drains.
nmos = [["XMN11:flip", "XMN12", "XMN4"],
        ["XMN2:flip", "XMN3", "XMN1:flip", "XMN8", "XMN6:flip", "XMN5"],
        ["XMN7:flip", "XMN14:flip", "XMN13"]]
pmos = [["XMP11:flip", "XMP12", "XMP4"],
        ["XMP2:flip", "XMP3", "XMP1:flip", "XMP8", "XMP6:flip", "XMP5"],
        ["XMP7:flip", "XMP14:flip", "XMP13"]]
latch = {"enable": "GATE", "data_in": "D"}
function = {"Q": "IQ"}
