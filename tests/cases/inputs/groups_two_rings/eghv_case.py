nmos = [["XMN1"], ["XMN2"]]
pmos = [["XMP1:flip"], ["XMP2"]]
function = {"X": "A"}
