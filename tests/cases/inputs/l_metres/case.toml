# l=0.45 without a scale factor is 0.45 m, which is refused with a hint
says = "eghv_case.spice:4: XMN: l=450000 um is over 0.58 um, the longest gate"
