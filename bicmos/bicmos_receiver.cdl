* bicmos_receiver: Y = A, from VDDB levels at A to VDD levels at Y; a cross-coupled level shifter
* whose NMOS pair takes A and its VDDB inverse
.SUBCKT bicmos_receiver A Y VDDB VDD VSS
*.PININFO A:I Y:O VDDB:B VDD:B VSS:B
MPI AB A VDDB VDDB sg13_hv_pmos w=5.52u l=0.4u ng=3 m=1
MNI AB A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MNL XL A VSS VSS sg13_hv_nmos w=3.9u l=0.45u ng=3 m=1
MNR XR AB VSS VSS sg13_hv_nmos w=3.9u l=0.45u ng=3 m=1
* weak cross-coupled loads, so that the NMOS win at VDDB on the gate
MPL XL XR VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
MPR XR XL VDD VDD sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
MNO Y XL VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=2 m=1
MPO Y XL VDD VDD sg13_hv_pmos w=0.92u l=0.4u ng=1 m=1
.ENDS
