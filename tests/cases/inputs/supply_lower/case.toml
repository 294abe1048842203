# vdd in lower case: SPICE reads it as VDD, but the views name the supply VDD
says = "eghv_case.spice:2: eghv_case has no port VDD (the supplies are written VDD and VSS, so write vdd as VDD)"
