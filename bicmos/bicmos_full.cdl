* bicmos_full: Y = !A at VDDB levels, npn13G2 totem pole with MOS pull-up and pull-down beside it.
* A reaches only the first inverter, so no 3.3 V edge couples into a node of the HBTs.
.SUBCKT bicmos_full A Y VDDB VSS
*.PININFO A:I Y:O VDDB:B VSS:B
* input to VDDB levels
MPA AN A VDDB VDDB sg13_hv_pmos w=9.2u l=0.4u ng=5 m=1
MNA AN A VSS VSS sg13_hv_nmos w=3.25u l=0.45u ng=5 m=1
MPB AP AN VDDB VDDB sg13_hv_pmos w=3.68u l=0.4u ng=2 m=1
MNB AP AN VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=2 m=1
* upper base drive, and its discharge to the output
MP0 B1 AP VDDB VDDB sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
MN0 B1 AP Y VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
* lower base drive from the output, and its discharge to VSS
MP2 B2 AN Y VDDB sg13_hv_pmos w=11.04u l=0.4u ng=6 m=1
MN2 B2 AN VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
* full-swing paths
MP1 Y AP VDDB VDDB sg13_hv_pmos w=11.04u l=0.4u ng=6 m=1
MN3 Y AP VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=2 m=1
Q0 VDDB B1 Y VSS npn13G2 Nx=4
Q1 Y B2 VSS VSS npn13G2 Nx=10
.ENDS
