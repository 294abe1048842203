* eghv_case: a plain D-latch, transparent while GATE is high
.subckt eghv_case D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
XMN1 GN GATE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP1 GN GATE VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN2 X GATE D VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP2 X GN D VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN3 Q X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP3 Q X VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
XMN4 XB Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP4 XB Q VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN5 X GN XB VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP5 X GATE XB VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
.ends eghv_case
