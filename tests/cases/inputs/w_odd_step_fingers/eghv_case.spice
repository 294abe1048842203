* eghv_case: two gates of 1.265 um NMOS and 2.105 um PMOS with odd-step lengths
.subckt eghv_case A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=2.53u l=0.455u ng=2
XMP Y A VDD VDD sg13_hv_pmos w=4.21u l=0.405u ng=2
.ends eghv_case
