* eghv_lsup_adapt_1: self-adapting level shifter, A on VDDL to X on VDD
.subckt eghv_lsup_adapt_1 A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B
* input inverter on VDDL, thin oxide
XMP1 AN A VDDL VDDL sg13_lv_pmos w=0.50u l=0.13u ng=1
XMN1 AN A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* pull-downs
XMN2 NH A VSS VSS sg13_hv_nmos w=3.60u l=0.45u ng=3
XMN3 NL AN VSS VSS sg13_hv_nmos w=3.60u l=0.45u ng=3
* current limiters, gated by the input
XMP2 NH A N1 VDD sg13_hv_pmos w=1.00u l=0.40u ng=1
XMP3 NL AN N2 VDD sg13_hv_pmos w=1.00u l=0.40u ng=1
* cross-coupled pull-ups
XMP4 N1 NL NHH VDD sg13_hv_pmos w=1.00u l=0.40u ng=1
XMP5 N2 NH NLL VDD sg13_hv_pmos w=1.00u l=0.40u ng=1
* virtual supplies: diodes and the parallel devices driven by NH and NL
XMP6 NHH NHH VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1
XMP7 NLL NLL VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1
XMP10 NHH NH VDD VDD sg13_hv_pmos w=0.70u l=0.40u ng=1
XMP11 NLL NL VDD VDD sg13_hv_pmos w=0.70u l=0.40u ng=1
* output inverter
XMN8 X NH VSS VSS sg13_hv_nmos w=1.27u l=0.45u ng=1
XMP8 X NH VDD VDD sg13_hv_pmos w=0.70u l=0.40u ng=1
.ends eghv_lsup_adapt_1
