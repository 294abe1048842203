# a recipe that is not Python
says = "eghv_case.py:2: not Python"
