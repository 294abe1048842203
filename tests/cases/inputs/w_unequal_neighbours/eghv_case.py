nmos = ["XMN1:flip", "XMN2"]
pmos = ["XMP:flip"]
function = {"Y": "!A"}
