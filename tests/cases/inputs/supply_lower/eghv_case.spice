* eghv_case: vdd in lower case: SPICE reads it as VDD, but the views name the supply VDD
.subckt eghv_case A Y vdd VSS
*.PININFO A:I Y:O vdd:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A vdd vdd sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
