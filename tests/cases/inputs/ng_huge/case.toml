# ng=1e9 would draw a billion gates
says = "eghv_case.spice:4: XMN: ng=1000000000 needs more than 82 sites"
