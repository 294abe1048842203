nmos = ["XMN"]
pmos = ["XMP:flip"]
function = {"Y": "!A"}
sites = 2 + 3
