* an_tap: contacted tap column; no devices. Written by hand.
.SUBCKT an_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
