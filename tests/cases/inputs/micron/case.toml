# w=1.0micron is 1 mm in SPICE, because the m is read as milli
says = "eghv_case.spice:4: XMN: w=1000 um is over 1.27 um, the NMOS band; give the device more gates with ng=; m is milli"
