# 'XMP:' with nothing after the colon
says = "eghv_case.py: pmos[0]: 'XMP:': write a device name, or a device name and ':flip'"
