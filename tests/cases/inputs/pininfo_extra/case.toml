# *.PININFO gives a pin that is no port
says = "eghv_case.spice:3: *.PININFO gives a direction for B, which is no port of eghv_case"
