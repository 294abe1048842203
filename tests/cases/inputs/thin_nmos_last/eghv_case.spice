* eghv_case: an sg13_lv_nmos last in its group, before a tie column
.subckt eghv_case A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMN1 N1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 Y B N1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 Y A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
XMP2 Y B VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
