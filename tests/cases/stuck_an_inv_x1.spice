* an_inv_x1 whose output is held at VSS: a test case of characterisation, where no output edge
* crosses its threshold
.subckt an_inv_x1 A Y VDD VSS
Rstuck Y VSS 1
Cgate A VSS 5f
.ends an_inv_x1
