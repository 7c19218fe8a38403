* an_tie: HI = 1 and LO = 0, 3.3 V thick-oxide tie cell, written apart from the layout. Each
* output is a device's drain and each gate is the other output, so no gate oxide lies across
* the supply.
.SUBCKT an_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 LO HI VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MP0 HI LO VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
.ENDS
