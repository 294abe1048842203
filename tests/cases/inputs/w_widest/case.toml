# widths at the device bands, 1.27 um NMOS and 2.11 um PMOS, with the longest gates
builds = true
