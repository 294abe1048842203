# a tie cell of 82 sites, the widest cell that fits between two taps
builds = true
