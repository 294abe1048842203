nmos = ["XMN1", "XMN2"]
pmos = ["XMP1", "XMP2:flip"]
function = {"Y": "A"}
