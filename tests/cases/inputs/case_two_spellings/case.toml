# net Y written y in the second device
says = "eghv_case.spice:5: net y is written Y on line 2"
