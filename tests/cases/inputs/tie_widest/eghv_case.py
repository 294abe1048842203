ties = True
sites = 82
