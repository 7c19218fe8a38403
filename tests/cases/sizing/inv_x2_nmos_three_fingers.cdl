* an_inv_x2: NMOS in three fingers, one more than its drive
.SUBCKT an_inv_x2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.35u l=0.45u ng=3 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=3.68u l=0.4u ng=2 m=1
.ENDS
