# a tie cell of 83 sites does not fit between two taps
says = "eghv_case.py: sites: 83 sites are more than 82, the widest cell that fits between two taps 40.0 um apart"
