# sites = 4 is fewer than the inverter needs
says = "eghv_case.py: sites: 4 sites are fewer than the 5"
