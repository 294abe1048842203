# the recipe places XMQ, which the schematic doesn't hold
says = "eghv_case.py: pmos[0]: 'XMQ' is no device of eghv_case"
