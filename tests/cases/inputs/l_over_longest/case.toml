# l=0.585u is one grid step over the longest gate
says = "eghv_case.spice:5: XMP: l=0.585 um is over 0.58 um, the longest gate that the 0.48 um gate pitch holds (Cnt.f)"
