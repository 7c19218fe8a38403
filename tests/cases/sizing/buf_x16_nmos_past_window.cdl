* an_buf_x16: output NMOS in ten fingers of 1.005u, past the window
.SUBCKT an_buf_x16 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 Xb A VSS VSS sg13_hv_nmos w=2.61u l=0.45u ng=3 m=1
MP0 Xb A VDD VDD sg13_hv_pmos w=7.36u l=0.4u ng=4 m=1
MN1 X Xb VSS VSS sg13_hv_nmos w=10.05u l=0.45u ng=10 m=1
MP1 X Xb VDD VDD sg13_hv_pmos w=29.44u l=0.4u ng=16 m=1
.ENDS
