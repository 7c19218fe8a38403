* an_aoi21_x1: series PMOS in two fingers
.SUBCKT an_aoi21_x1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 n A1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN1 Y A2 n VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN2 Y B1 VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MP0 m A1 VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=2 m=1
MP1 m A2 VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
MP2 Y B1 m VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
.ENDS
