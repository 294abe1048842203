* eghv_case: widths of an odd number of grid steps, which put the contact column half a step off the grid before it was snapped
.subckt eghv_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=1.265u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=0.305u l=0.40u ng=1
.ends eghv_case
