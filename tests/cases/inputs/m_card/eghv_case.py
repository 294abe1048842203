nmos = ["MN"]
pmos = ["XMP:flip"]
function = {"Y": "!A"}
