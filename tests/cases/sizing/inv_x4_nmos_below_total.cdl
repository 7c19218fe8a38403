* an_inv_x4: NMOS in three fingers of 0.865u, one grid step under the rounded-up 0.87u
.SUBCKT an_inv_x4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=2.595u l=0.45u ng=3 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=7.36u l=0.4u ng=4 m=1
.ENDS
