# sites given as a sum
says = "eghv_case.py:4: sites is not set to a value"
