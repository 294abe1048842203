# + continuation lines, one after a comment line
builds = true
