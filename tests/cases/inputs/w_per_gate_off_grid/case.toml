# w=1.0u over ng=3 gives 0.333 um a gate, off the grid
says = "eghv_case.spice:4: XMN: w/ng = 0.333333333 um is off the 0.005 um grid"
