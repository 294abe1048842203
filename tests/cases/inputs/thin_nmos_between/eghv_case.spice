* eghv_case: an sg13_lv_nmos between two sg13_hv_nmos that share its source net
.subckt eghv_case A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XMN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN3 Y C VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 Y A N1 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
XMP2 N1 B N2 VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
XMP3 N2 C VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
