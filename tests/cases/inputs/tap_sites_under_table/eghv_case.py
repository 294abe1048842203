ties = True
sites = 1
