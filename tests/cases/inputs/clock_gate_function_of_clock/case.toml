# GCLK written as the clock alone
says = "eghv_case.py: function['GCLK']: a clock gate's output is its clock and the state, CLK & IQ, not 'CLK'"
