* an_nand2_x1 netlist written for the drive tests apart from any layout, ports in an order of their own, no parasitics
.subckt an_nand2_x1 VSS Y B
+ A VDD
X0 Y A n1 VSS sg13_hv_nmos w=1.3u l=0.45u ng=1
X1 n1 B VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=1
X2 Y A VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1
X3 Y B VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1
.ends an_nand2_x1
