# a latch with one more input
says = "eghv_case.py: latch: a latch has no pins but its enable and data_in on VDD, and eghv_case also has R"
