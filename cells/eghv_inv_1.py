# The PMOS is flipped so that Y takes a trunk and A a jumper, which keeps the
# source columns on the outside.
nmos = ["XMN"]
pmos = ["XMP:flip"]
function = {"Y": "!A"}
