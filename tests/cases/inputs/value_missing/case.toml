# w= with its value left out
says = "eghv_case.spice:4: XMN: w= has no value before l="
