# one pin as enable and data_in
says = "eghv_case.py: latch: enable and data_in are both D"
