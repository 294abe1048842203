# meg and mil are SPICE scale factors too: 1e-12meg is 1 um and 0.0177165mil is 0.449999 um, which is off the 5
# nm grid
says = "eghv_case.spice:4: XMN: l=0.449999 um is off the 0.005 um grid"
