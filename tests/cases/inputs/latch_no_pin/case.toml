# an enable that is no port
says = "eghv_case.py: latch['enable']: CLK is not an input port of eghv_case"
