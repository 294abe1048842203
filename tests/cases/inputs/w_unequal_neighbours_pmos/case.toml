# two PMOS of 1.00 um and 2.00 um share a diffusion column, with the longest gates
builds = true
