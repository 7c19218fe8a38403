* an_buf_x16: X = A, 3.3 V thick-oxide buffer, written apart from the layout from the function and
* the cell table: a first stage of four PMOS and three NMOS fingers driving an output stage of
* sixteen PMOS fingers and eleven NMOS fingers of 0.95u.
.SUBCKT an_buf_x16 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 Xb A VSS VSS sg13_hv_nmos w=2.85u l=0.45u ng=3 m=1
MP0 Xb A VDD VDD sg13_hv_pmos w=7.36u l=0.4u ng=4 m=1
MN1 X Xb VSS VSS sg13_hv_nmos w=10.45u l=0.45u ng=11 m=1
MP1 X Xb VDD VDD sg13_hv_pmos w=29.44u l=0.4u ng=16 m=1
.ENDS
