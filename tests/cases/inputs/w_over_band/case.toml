# w=1.275u is one grid step over the NMOS band
says = "eghv_case.spice:4: XMN: w=1.275 um is over 1.27 um, the NMOS band"
