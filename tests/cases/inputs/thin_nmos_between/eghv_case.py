nmos = ["XMN1:flip", "XMN2", "XMN3:flip"]
pmos = ["XMP1:flip", "XMP2:flip", "XMP3:flip"]
function = {"Y": "!(A | B | C)"}
