# ng=1e999 is infinite
says = "eghv_case.spice:4: XMN: ng=1e999 is not a whole number"
