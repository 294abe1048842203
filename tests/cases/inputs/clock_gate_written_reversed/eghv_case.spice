* eghv_case: hardened integrated clock gate, GCLK = CLK and GATE latched while CLK is low
.subckt eghv_case CLK GATE GCLK VDD VSS
*.PININFO CLK:I GATE:I GCLK:O VDD:B VSS:B
* enable input
XMN1 DN GATE VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 DN GATE VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
* clock pair 1, writes X1
XMN2 CN1 CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP2 CN1 CLK VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN3 CP1 CN1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP3 CP1 CN1 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN4 X1 CN1 DN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP4 X1 CP1 DN VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
* clock pair 2, writes X3
XMN5 CN2 CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP5 CN2 CLK VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN6 CP2 CN2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP6 CP2 CN2 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN7 X3 CN2 DN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP7 X3 CP2 DN VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
* interlocked storage: each node pulled up by the node before it and down by the node after it
XMN11 X1 X2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP11 X1 X4 VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN12 X2 X3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP12 X2 X1 VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN13 X3 X4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP13 X3 X2 VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
XMN14 X4 X1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP14 X4 X3 VDD VDD sg13_hv_pmos w=0.3u l=0.40u ng=1
* output: NAND of CLK, X2 and X4, so that one struck storage node can't pull GN low
XMN8 GN CLK N1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN9 N1 X2 N2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN10 N2 X4 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP8 GN CLK VDD VDD sg13_hv_pmos w=4.0u l=0.40u ng=2
XMP9 GN X2 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMP10 GN X4 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1
XMN15 GCLK GN VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMP15 GCLK GN VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1
.ends eghv_case
