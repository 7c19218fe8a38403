* an_inv_x1: PMOS one grid step below the x1 least
.SUBCKT an_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.835u l=0.4u ng=1 m=1
.ENDS
