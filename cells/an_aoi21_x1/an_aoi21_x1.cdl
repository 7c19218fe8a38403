* an_aoi21_x1: Y = !((A1 & A2) | B1), 3.3 V thick-oxide AOI21, written apart from the layout
* from the function and the cell table: NMOS A1 and A2 in series, B1 beside them; PMOS A1 and A2
* in parallel, in series through node m with B1. Series stacks unfolded.
* MN2 (B1) is held to the x1 least width of 0.65u. With A1 = 0 and A2 = 1, B1 works against two
* PMOS in series, and at 1.0u its low noise margin fell below 0.30 VDD at 3.6 V.
.SUBCKT an_aoi21_x1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 n A1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 Y A2 n VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 Y B1 VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MP0 m A1 VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
MP1 m A2 VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
MP2 Y B1 m VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
.ENDS
