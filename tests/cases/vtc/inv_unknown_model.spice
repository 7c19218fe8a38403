* an_inv_x1 drawn with device models that no kit holds
.subckt an_inv_x1 A Y VDD VSS
X0 Y A VDD VDD nokit_hv_pmos w=1.84u l=0.4u
X1 Y A VSS VSS nokit_hv_nmos w=0.65u l=0.45u
.ends an_inv_x1
