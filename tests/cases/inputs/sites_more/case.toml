# sites = 6 widens the cell
builds = true
