# a recipe that raises KeyboardInterrupt
says = "eghv_case.py:4: a raise is not read"
