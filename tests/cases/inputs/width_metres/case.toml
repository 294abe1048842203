# w=1 is 1 m
says = "eghv_case.spice:4: XMN: w=1000000 um is over 1.27 um, the NMOS band"
