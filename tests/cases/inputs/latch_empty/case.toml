# a latch that names no pin
says = "eghv_case.py: latch: must map enable and data_in, and nothing else"
