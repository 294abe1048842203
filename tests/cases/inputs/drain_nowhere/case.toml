# the NMOS drain on net Z, which goes nowhere
says = "eghv_case.spice:4: XMN: net Z has one terminal only (the drain); it goes nowhere"
