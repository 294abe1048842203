# IQ without a latch entry
says = "eghv_case.py: function['Q']: IQ is a latch's state, and the recipe sets no latch or clock gate"
