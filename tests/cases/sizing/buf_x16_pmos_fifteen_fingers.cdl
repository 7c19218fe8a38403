* an_buf_x16: output PMOS in fifteen fingers of 1.84u
.SUBCKT an_buf_x16 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 Xb A VSS VSS sg13_hv_nmos w=2.85u l=0.45u ng=3 m=1
MP0 Xb A VDD VDD sg13_hv_pmos w=7.36u l=0.4u ng=4 m=1
MN1 X Xb VSS VSS sg13_hv_nmos w=10.45u l=0.45u ng=11 m=1
MP1 X Xb VDD VDD sg13_hv_pmos w=27.6u l=0.4u ng=15 m=1
.ENDS
