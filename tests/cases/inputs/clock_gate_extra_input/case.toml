# a clock gate with one more input
says = "eghv_case.py: clock_gate: a clock gate has no pins but its clock and enable on VDD, and eghv_case also has SCE"
