# the PMOS body on VSS
says = "eghv_case.spice:5: XMP: body on VSS, but a PMOS sits in the NWell that the VDD ring ties"
