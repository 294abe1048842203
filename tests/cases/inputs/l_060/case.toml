# l=0.60u, which built DRC-dirty before, is refused
says = "eghv_case.spice:4: XMN: l=0.6 um is over 0.58 um"
