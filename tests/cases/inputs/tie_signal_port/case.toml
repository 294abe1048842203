# a cell without devices with the signal port A
says = "eghv_case.spice:2: port A reaches no device terminal; a cell without devices has only the supplies VDD and VSS"
