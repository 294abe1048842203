* eghv_lsup_adapt_1 as Magic writes it: renumbered devices, drain and source in either order, an unlabelled
* net, a continuation line and wire capacitors
.subckt eghv_lsup_adapt_1 A X VDDL VDD VSS
X0 VDDL A a_n214_318# VDDL sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 a_n214_318# A VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u
+ as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 VSS A NH VSS sg13_hv_nmos ad=0.612p pd=5.64u as=0.918p ps=7.02u w=3.6u l=0.45u ng=3 pre_layout=0
X3 NL a_n214_318# VSS VSS sg13_hv_nmos ad=0.612p pd=5.64u as=0.918p ps=7.02u w=3.6u l=0.45u ng=3 pre_layout=0
X4 NH A N1 VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X5 N2 a_n214_318# NL VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X6 N1 NL NHH VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X7 N2 NH NLL VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X8 NHH NHH VDD VDD sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X9 VDD NLL NLL VDD sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X10 NHH NH VDD VDD sg13_hv_pmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.4u pre_layout=0
X11 VDD NL NLL VDD sg13_hv_pmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.4u pre_layout=0
X12 X NH VSS VSS sg13_hv_nmos ad=0.432p pd=3.22u as=0.432p ps=3.22u w=1.27u l=0.45u pre_layout=0
X13 VDD NH X VDD sg13_hv_pmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.4u pre_layout=0
Cw0 A VSS 4.1e-16
Cw1 A VDDL 2.2e-16
Cw2 NH NL 1.3e-16
Cw3 VSS a_n214_318# 3.6e-16
Cw4 VDD X 3.9e-16
Cw5 VSS X 4.4e-16
.ends eghv_lsup_adapt_1
