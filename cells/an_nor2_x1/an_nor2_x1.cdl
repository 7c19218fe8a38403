* an_nor2_x1: Y = !(A | B), 3.3 V thick-oxide NOR2, written apart from the layout from the
* function and the cell table: NMOS A and B in parallel, PMOS A and B in series.
.SUBCKT an_nor2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MN1 Y B VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MP0 n A VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
MP1 Y B n VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
.ENDS
