# port B reaches no device
says = "eghv_case.spice:2: port B reaches no device terminal"
