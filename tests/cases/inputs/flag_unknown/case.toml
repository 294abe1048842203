# 'XMP:flop'
says = "eghv_case.py: pmos[0]: 'XMP:flop'"
