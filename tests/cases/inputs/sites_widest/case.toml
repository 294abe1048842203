# sites = 82, the widest cell that fits between taps 40 um apart
builds = true
