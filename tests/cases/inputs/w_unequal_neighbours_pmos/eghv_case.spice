* eghv_case: two PMOS of 1.00 um and 2.00 um share a diffusion column, with the longest gates
.subckt eghv_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 Y A VDD VDD sg13_hv_pmos w=1.0u l=0.58u ng=1
XMP2 Y A VDD VDD sg13_hv_pmos w=2.0u l=0.58u ng=1
.ends eghv_case
