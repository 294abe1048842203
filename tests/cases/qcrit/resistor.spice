* eghv_dlhq_1 with a wire resistor in X1, an element that the node finder does not read
.subckt eghv_dlhq_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* data input
XMN1 DN D VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 DN D VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
* clock pair 1, writes X1
XMN2 GN1 GATE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP2 GN1 GATE VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN3 GP1 GN1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP3 GP1 GN1 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN4 X1 GP1 DN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP4 X1 GN1 DN VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
* clock pair 2, writes X3
XMN5 GN2 GATE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP5 GN2 GATE VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN6 GP2 GN2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP6 GP2 GN2 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN7 X3 GP2 DN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP7 X3 GN2 DN VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
* interlocked storage: each node pulled up by the node before it and down by the node after it
R1 X1 X1A 10
XMN11 X1A X2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP11 X1 X4 VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN12 X2 X3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP12 X2 X1 VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN13 X3 X4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP13 X3 X2 VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN14 X4 X1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP14 X4 X3 VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
* output
XMN8 Q X1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP8 Q X1 VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_dlhq_1
