ties = True
sites = 2
