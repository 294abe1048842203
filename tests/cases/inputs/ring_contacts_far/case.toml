# the NOR2 recipe leaves no free column for a ring contact in the first 2.16 um
says = "eghv_case.py: ring contacts 2.16 um apart on track 10, over ring.contact_pitch (2.0 um in "
