# the PMOS in the NMOS row
says = "eghv_case.py: nmos[0]: XMP is sg13_hv_pmos, which does not go in the NMOS row"
