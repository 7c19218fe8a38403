* an_inv_x1 whose *.PININFO makes Y an input: write_lef must refuse it, as Y reaches no gate.
.SUBCKT an_inv_x1 A Y VDD VSS
*.PININFO A:I Y:I VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
.ENDS
