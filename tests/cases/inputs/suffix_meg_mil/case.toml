# meg and mil are SPICE scale factors too: 1e-12meg is 1 um and 0.0177165mil is 0.4499991 um, just under the
# shortest NMOS
says = "eghv_case.spice:4: XMN: l=0.4499991 um is under 0.45 um"
