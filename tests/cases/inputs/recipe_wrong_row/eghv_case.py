nmos = ["XMP"]
pmos = ["XMN"]
function = {"Y": "!A"}
