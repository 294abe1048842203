# a clock gate given as a list
says = "eghv_case.py: clock_gate: must map clock and enable, and nothing else"
