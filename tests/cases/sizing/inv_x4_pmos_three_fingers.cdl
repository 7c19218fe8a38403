* an_inv_x4: PMOS in three fingers of 1.84u, one short of its drive
.SUBCKT an_inv_x4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=2.61u l=0.45u ng=3 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=5.52u l=0.4u ng=3 m=1
.ENDS
