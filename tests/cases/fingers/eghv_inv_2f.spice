* two-finger inverter, a test case for shared diffusion
.subckt eghv_inv_2f A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMP Y A VDD VDD sg13_hv_pmos w=4.0u l=0.40u ng=2
.ends eghv_inv_2f
