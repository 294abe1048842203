# l=0.445u is one grid step under the rule table's shortest sg13_hv_nmos
says = "eghv_case.spice:4: XMN: l=0.445 um is under 0.45 um, the shortest sg13_hv_nmos in the rule table"
