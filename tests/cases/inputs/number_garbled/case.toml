# a size that is no number is refused
says = "eghv_case.spice:4: XMN: cannot read the size l=u0.45"
