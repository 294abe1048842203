# w=1.0f is 1e-9 um
says = "eghv_case.spice:4: XMN: w=1e-09 um is under 0.3 um"
