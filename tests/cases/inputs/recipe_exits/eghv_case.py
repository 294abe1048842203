import sys
nmos = ["XMN"]
pmos = ["XMP:flip"]
function = {"Y": "!A"}
sys.exit(0)
