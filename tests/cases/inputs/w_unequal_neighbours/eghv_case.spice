* eghv_case: two NMOS of 0.50 um and 1.00 um share a diffusion column, with the longest gates
.subckt eghv_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN1 Y A VSS VSS sg13_hv_nmos w=0.5u l=0.58u ng=1
XMN2 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.58u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
