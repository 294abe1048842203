# two NMOS of 0.50 um and 1.00 um share a diffusion column, with the longest gates
builds = true
