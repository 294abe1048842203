# nf is not a parameter of the kit's devices
says = "eghv_case.spice:4: XMN: parameter nf= is not read"
