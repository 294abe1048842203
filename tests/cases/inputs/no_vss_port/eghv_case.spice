* eghv_case: the subcircuit has no VSS port
.subckt eghv_case A Y VDD GND
*.PININFO A:I Y:O VDD:B GND:B
XMN Y A GND GND sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
