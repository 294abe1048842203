* eghv_case: upper-case model names, as SPICE reads names in any case
.subckt eghv_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS SG13_HV_NMOS w=1.0u l=0.45u ng=1
XMP Y A VDD VDD Sg13_Hv_Pmos w=2.0u l=0.40u ng=1
.ends eghv_case
