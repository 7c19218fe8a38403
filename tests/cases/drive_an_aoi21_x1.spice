* an_aoi21_x1 netlist written for the drive tests apart from any layout (the template study sizes), no parasitics
.subckt an_aoi21_x1 A1 A2 B1 Y VDD VSS
X0 Y A2 n1 VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
X1 n1 A1 VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
X2 Y A2 n2 VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
X3 n2 A1 VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
X4 Y B1 VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
X5 m A1 VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
X6 m A2 VDD VDD sg13_hv_pmos w=1.8u l=0.4u ng=1
X7 Y B1 m VDD sg13_hv_pmos w=3.6u l=0.4u ng=2
.ends an_aoi21_x1
