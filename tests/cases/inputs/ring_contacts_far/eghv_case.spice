* eghv_case: the NOR2 recipe leaves no free column for a ring contact in the first 2.16 um
.subckt eghv_case A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 Y B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 Y A N1 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
XMP2 N1 B VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
