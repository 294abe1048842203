nmos = ["XMN1:flip", "XMN2", "XMN5:flip", "XMN4", "XMN3:flip"]
pmos = ["XMP1:flip", "XMP2", "XMP5:flip", "XMP4", "XMP3:flip"]
latch = {"enable": " ", "data_in": "D"}
function = {"Q": "IQ"}
