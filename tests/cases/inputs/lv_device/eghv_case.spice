* eghv_case: an sg13_lv_pmos in the PMOS row, outside a VDDL island
.subckt eghv_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends eghv_case
