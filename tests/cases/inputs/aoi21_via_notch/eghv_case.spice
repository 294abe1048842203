* eghv_case: an AOI21 whose Y jumps two trunks on Metal2 with one level between the jumps
.subckt eghv_case A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XMN1 Y A N1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 N1 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN3 Y C VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 Y C N2 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
XMP2 N2 A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
XMP3 N2 B VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
