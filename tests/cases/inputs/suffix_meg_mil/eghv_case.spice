* eghv_case: meg and mil are SPICE scale factors too: 1e-12meg is 1 um and 0.0177165mil is 0.4499991 um, just under the shortest NMOS
.subckt eghv_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=1e-12meg l=0.0177165mil ng=1
XMP Y A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
