# a thin-oxide NMOS between two thick ones in one group, each side one column apart, with its own cut-out
builds = true
