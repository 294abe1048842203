nmos = ["XMN"]
pmos = ["XMP:flip"]
function = {"Y": "!A"}
