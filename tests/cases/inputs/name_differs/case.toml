# the file eghv_case.spice holds eghv_other
says = "eghv_case.spice:2: the schematic holds eghv_other, not eghv_case"
