ties = True
sites = 83
