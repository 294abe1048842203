# a latch whose Q is written as D
says = "eghv_case.py: function['Q']: a latch's output is its state IQ or the inverse IQN, not 'D'"
