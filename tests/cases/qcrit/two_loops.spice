* eghv_dlhq_1 with two cross-coupled pairs written side by side, A1 and A2 driving Q, B1 and B2 driving nothing
.subckt eghv_dlhq_1 D GATE Q VDD VSS
XMN2 GN1 GATE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP2 GN1 GATE VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN3 GP1 GN1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP3 GP1 GN1 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN4 A1 GP1 D VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP4 A1 GN1 D VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN5 A2 A1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP5 A2 A1 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN6 A1 A2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP6 A1 A2 VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN14 B1 GP1 D VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP14 B1 GN1 D VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN15 B2 B1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP15 B2 B1 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN16 B1 B2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP16 B1 B2 VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN8 Q A2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP8 Q A2 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_dlhq_1
