# a clock gate with a test enable
says = "eghv_case.py: clock_gate: must map clock and enable, and nothing else"
