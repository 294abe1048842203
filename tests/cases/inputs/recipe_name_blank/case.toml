# a blank before the device name in the recipe
says = "eghv_case.py: pmos[0]: ' XMP' is no device"
