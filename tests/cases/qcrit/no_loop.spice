* eghv_dlhq_1 cut down to a clocked switch and the output inverter, with nothing to hold X1
.subckt eghv_dlhq_1 D GATE Q VDD VSS
XMN2 GN1 GATE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP2 GN1 GATE VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN3 GP1 GN1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP3 GP1 GN1 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN4 X1 GP1 D VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP4 X1 GN1 D VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN8 Q X1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP8 Q X1 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_dlhq_1
