# nmos set twice
says = "eghv_case.py:2: nmos is set twice, first at line 1"
