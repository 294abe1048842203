nmos = ["XMN2:flip", "XMN1"]
pmos = ["XMP2:flip", "XMP1:flip"]
