# w=0.295u is one grid step under the narrowest device
says = "eghv_case.spice:5: XMP: w=0.295 um is under 0.3 um, the narrowest sg13_hv_pmos"
