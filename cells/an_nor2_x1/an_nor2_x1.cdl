* an_nor2_x1: Y = !(A | B), 3.3 V thick-oxide NOR2, written apart from the layout from the
* function and the sizes of the template study. Pull-down: A and B in parallel, W 0.9 each.
* Pull-up: A and B in series, the
* stack doubled to W 3.6 a device as two stacks of 1.8 in parallel (a folded stack: each
* stack keeps its own internal node, n1 and n2).
.SUBCKT an_nor2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
MN1 Y B VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
MP0 n1 A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1 m=1
MP1 Y B n1 VDD sg13_hv_pmos w=1.8u l=0.4u ng=1 m=1
MP2 n2 A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1 m=1
MP3 Y B n2 VDD sg13_hv_pmos w=1.8u l=0.4u ng=1 m=1
.ENDS
