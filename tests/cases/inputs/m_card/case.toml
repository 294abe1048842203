# an M line for a kit device, which is a subcircuit
says = "eghv_case.spice:4: MN: the kit's MOS models are subcircuits"
