* eghv_dlhq_1 as a pass-transistor latch: GATE drives the switch itself and no inverter
.subckt eghv_dlhq_1 D GATE Q VDD VSS
XMN4 X1 GATE D VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN5 X2 X1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP5 X2 X1 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN6 X1 X2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP6 X1 X2 VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN8 Q X2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP8 Q X2 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_dlhq_1
