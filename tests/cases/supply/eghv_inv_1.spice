* eghv_inv_1 with an n-channel model that no kit provides
.subckt eghv_inv_1 A Y VDD VSS
X0 VDD A Y VDD sg13_hv_pmos w=2u l=0.4u
X1 Y A VSS VSS nokit_hv_nmos w=1u l=0.45u
.ends eghv_inv_1
