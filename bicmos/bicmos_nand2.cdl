* bicmos_nand2: Y = !(A & B) at VDDB levels, in the style of bicmos_full, each input through its own
* pair of inverters to VDDB levels
.SUBCKT bicmos_nand2 A B Y VDDB VSS
*.PININFO A:I B:I Y:O VDDB:B VSS:B
* inputs to VDDB levels
MPA AN A VDDB VDDB sg13_hv_pmos w=9.2u l=0.4u ng=5 m=1
MNA AN A VSS VSS sg13_hv_nmos w=3.25u l=0.45u ng=5 m=1
MPB AP AN VDDB VDDB sg13_hv_pmos w=3.68u l=0.4u ng=2 m=1
MNB AP AN VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=2 m=1
MPC BN B VDDB VDDB sg13_hv_pmos w=9.2u l=0.4u ng=5 m=1
MNC BN B VSS VSS sg13_hv_nmos w=3.25u l=0.45u ng=5 m=1
MPD BP BN VDDB VDDB sg13_hv_pmos w=3.68u l=0.4u ng=2 m=1
MND BP BN VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=2 m=1
* upper base drive, and its discharge to the output
MP0A B1 AP VDDB VDDB sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
MP0B B1 BP VDDB VDDB sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
MN0A B1 AP N1 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MN0B N1 BP Y VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
* lower base drive from the output, and its discharge to VSS
MP2A B2 AN N2 VDDB sg13_hv_pmos w=11.04u l=0.4u ng=6 m=1
MP2B N2 BN Y VDDB sg13_hv_pmos w=11.04u l=0.4u ng=6 m=1
MN2A B2 AN VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MN2B B2 BN VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
* full-swing paths
MP1A Y AP VDDB VDDB sg13_hv_pmos w=5.52u l=0.4u ng=3 m=1
MP1B Y BP VDDB VDDB sg13_hv_pmos w=5.52u l=0.4u ng=3 m=1
MN3A Y AP N3 VSS sg13_hv_nmos w=1.95u l=0.45u ng=3 m=1
MN3B N3 BP VSS VSS sg13_hv_nmos w=1.95u l=0.45u ng=3 m=1
Q0 VDDB B1 Y VSS npn13G2 Nx=6
Q1 Y B2 VSS VSS npn13G2 Nx=8
.ENDS
