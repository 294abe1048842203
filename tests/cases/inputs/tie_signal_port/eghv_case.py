ties = True
