# the output named as the clock
says = "eghv_case.py: clock_gate['clock']: GCLK is not an input port of eghv_case"
