# a clock gate that is also a latch
says = "eghv_case.py: clock_gate: a cell is a latch or a clock gate, not both"
