# an sg13_lv_nmos, which the rule table has no entry for yet
says = "eghv_case.spice:4: XMN: sg13_lv_nmos has no entry in the rule table's devices"
