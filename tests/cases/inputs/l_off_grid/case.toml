# l=0.4525u lies between grid points
says = "eghv_case.spice:4: XMN: l=0.4525 um is off the 0.005 um grid"
