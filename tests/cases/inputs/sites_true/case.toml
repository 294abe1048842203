# sites = True is no number of sites
says = "eghv_case.py: sites: must be a whole number of at least 1, not True"
