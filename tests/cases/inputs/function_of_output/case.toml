# a function of a port that is no input
says = "eghv_case.py: function['Y']: Y is not an input port"
