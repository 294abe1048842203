* eghv_case: a diode-connected PMOS mirrored into a diode-connected NMOS load
.subckt eghv_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN1 N1 A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMN2 Y Y VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 N1 N1 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
XMP2 Y N1 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
