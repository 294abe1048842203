# an enable that is no port
says = "eghv_case.py: clock_gate['enable']: EN is not an input port of eghv_case"
