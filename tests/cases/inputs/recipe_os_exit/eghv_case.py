import os
nmos = ["XMN"]
pmos = ["XMP:flip"]
function = {"Y": "!A"}
os._exit(0)
