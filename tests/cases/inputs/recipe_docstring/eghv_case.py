"""Inverter placement."""
# PMOS flipped
nmos = ["XMN"]
pmos = ["XMP:flip"]
function = {"Y": "!A"}
