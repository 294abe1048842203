# an empty clock gate entry
says = "eghv_case.py: clock_gate: must map clock and enable, and nothing else"
