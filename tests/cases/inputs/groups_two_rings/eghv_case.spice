* eghv_case: two inverters, each device group in its own ring
.subckt eghv_case A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
XMN1 AB A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 AB A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
XMN2 X AB VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2
XMP2 X AB VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=2
.ends eghv_case
