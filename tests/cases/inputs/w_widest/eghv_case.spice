* eghv_case: widths at the device bands, 1.27 um NMOS and 2.11 um PMOS, with the longest gates
.subckt eghv_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=1.27u l=0.58u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=2.11u l=0.58u ng=1
.ends eghv_case
