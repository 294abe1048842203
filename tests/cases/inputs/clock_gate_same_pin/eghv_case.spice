* eghv_case: a plain clock gate, GCLK = CLK and GATE latched while CLK is low
.subckt eghv_case CLK GATE GCLK VDD VSS
*.PININFO CLK:I GATE:I GCLK:O VDD:B VSS:B
XMN1 CN CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP1 CN CLK VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN2 X CN GATE VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP2 X CLK GATE VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN3 L X VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP3 L X VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN4 XB L VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP4 XB L VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN5 X CLK XB VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP5 X CN XB VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN6 GN CLK N1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN7 N1 X VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP6 GN CLK VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMP7 GN X VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN8 GCLK GN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP8 GCLK GN VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
