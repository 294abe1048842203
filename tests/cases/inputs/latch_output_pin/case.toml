# the output as data_in
says = "eghv_case.py: latch['data_in']: Q is not an input port of eghv_case"
