# a recipe that calls sys.exit(0)
says = "eghv_case.py: calls exit(0)"
