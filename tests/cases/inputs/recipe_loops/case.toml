# a recipe that loops forever
says = "eghv_case.py:4: a loop is not read"
