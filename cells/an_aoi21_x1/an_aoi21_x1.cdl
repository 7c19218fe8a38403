* an_aoi21_x1: Y = !((A1 & A2) | B1), 3.3 V thick-oxide AOI21. Written by hand from the
* function and the sizes of the template study (architecture section 6, design review R5);
* never derived from the layout. Pull-down: A1 and A2 in series, the stack doubled to W 1.8 a
* device as two stacks of 0.9 in parallel (a folded stack: each keeps its own internal node,
* n1 and n2), with B1 (0.9) in parallel to it. Pull-up: A1 (1.8) in parallel with A2 (1.8),
* in series through node m with B1 (3.6, two fingers).
.SUBCKT an_aoi21_x1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y A2 n1 VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
MN1 n1 A1 VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
MN2 Y A2 n2 VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
MN3 n2 A1 VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
MN4 Y B1 VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
MP0 m A1 VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1 m=1
MP1 m A2 VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1 m=1
MP2 Y B1 m VDD sg13_hv_pmos w=3.6u l=0.4u ng=2 m=1
.ENDS
