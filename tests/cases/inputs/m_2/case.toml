# m=2 is not drawn
says = "eghv_case.spice:4: XMN: m=2 is not drawn"
