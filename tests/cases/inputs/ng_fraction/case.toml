# ng=1.5
says = "eghv_case.spice:4: XMN: ng=1.5 is not a whole number"
