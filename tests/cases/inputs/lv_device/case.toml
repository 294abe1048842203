# an sg13_lv_pmos in the PMOS row, outside a VDDL island
says = "eghv_case.spice:4: XMP: the VDDL island holds sg13_lv_pmos devices and nothing else, and every sg13_lv_pmos goes in the recipe's island"
