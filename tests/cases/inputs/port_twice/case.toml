# port A listed twice
says = "eghv_case.spice:2: port A is listed twice"
