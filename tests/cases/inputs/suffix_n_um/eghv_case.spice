* eghv_case: 1um and 450n are read as SPICE reads them, 1e-6 and 4.5e-7
.subckt eghv_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=1um l=450n ng=1
XMP Y A VDD VDD sg13_hv_pmos w=2000000p l=0.0004m ng=1
.ends eghv_case
