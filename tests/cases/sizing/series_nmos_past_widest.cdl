* an_nand2_x1: series NMOS one grid step wider than the window
.SUBCKT an_nand2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 Y B n VSS sg13_hv_nmos w=1.005u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
MP1 Y B VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
.ENDS
