# a recipe that calls sys.exit(0)
says = "eghv_case.py:1: an import is not read"
