* an_buf_x4: output NMOS in three fingers of 2.6u, not rounded up to 0.87u each
.SUBCKT an_buf_x4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 Xb A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MP0 Xb A VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
MN1 X Xb VSS VSS sg13_hv_nmos w=2.6u l=0.45u ng=3 m=1
MP1 X Xb VDD VDD sg13_hv_pmos w=7.36u l=0.4u ng=4 m=1
.ENDS
