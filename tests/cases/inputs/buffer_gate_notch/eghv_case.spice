* eghv_case: a buffer whose N1 jumps a trunk on Metal2 one level above its gate pad
.subckt eghv_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN1 N1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 Y N1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 N1 A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
XMP2 Y N1 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
