* an_inv_x4: Y = !A, 3.3 V thick-oxide inverter, drive 4, written apart from the layout from the
* cell table: NMOS three fingers of 0.87 (four of 0.65 do not fit in 9 sites), PMOS four of 1.84.
.SUBCKT an_inv_x4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=2.61u l=0.45u ng=3 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=7.36u l=0.4u ng=4 m=1
.ENDS
