nmos = [["XMN1:flip"], ["XMN2:flip"]]
pmos = ["XMP1:flip", "XMP2"]
function = {"Y": "!(A & B)"}
