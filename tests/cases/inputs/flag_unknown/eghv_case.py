nmos = ["XMN"]
pmos = ["XMP:flop"]
function = {"Y": "!A"}
