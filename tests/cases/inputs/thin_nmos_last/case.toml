# a thin-oxide NMOS that ends the first of two NMOS groups, so the ring column after it stands one column further off
builds = true
