# a recipe that leaves through os._exit(0)
says = "eghv_case.py:1: an import is not read"
