nmos = ["XMN"]
pmos = ["XMP:"]
function = {"Y": "!A"}
