nmos = ["XMN3", "XMN1", "XMN2"]
pmos = ["XMP2:flip", "XMP3", "XMP1:flip"]
function = {"Y": "!((A & B) | C)"}
