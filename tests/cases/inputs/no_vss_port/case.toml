# the subcircuit has no VSS port
says = "eghv_case.spice:2: eghv_case has no port VSS"
