# clock and enable on one pin
says = "eghv_case.py: clock_gate: clock and enable are both CLK"
