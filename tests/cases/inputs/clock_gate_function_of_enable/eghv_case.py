nmos = ["XMN1", "XMN2", "XMN3", "XMN4", "XMN5", "XMN6", "XMN7", "XMN8"]
pmos = ["XMP1", "XMP2", "XMP3", "XMP4", "XMP5", "XMP6", "XMP7", "XMP8"]
clock_gate = {"clock": "CLK", "enable": "GATE"}
function = {"GCLK": "CLK & GATE"}
