* an_inv_x1 without its *.PININFO line: write_lef must refuse it.
.SUBCKT an_inv_x1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1 m=1
.ENDS
