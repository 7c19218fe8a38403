* an_inv_x2: Y = !A, 3.3 V thick-oxide inverter, drive 2, written apart from the layout from the
* cell table: two fingers of an_inv_x1's widths in each device.
.SUBCKT an_inv_x2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=2 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=3.68u l=0.4u ng=2 m=1
.ENDS
