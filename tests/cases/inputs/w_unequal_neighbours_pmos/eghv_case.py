nmos = ["XMN"]
pmos = ["XMP1:flip", "XMP2"]
function = {"Y": "!A"}
