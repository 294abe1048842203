# the NMOS body on VDD
says = "eghv_case.spice:4: XMN: body on VDD, but an NMOS sits in the substrate that the VSS ring ties"
