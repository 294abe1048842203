# w= given twice
says = "eghv_case.spice:4: XMN: w= is given twice"
