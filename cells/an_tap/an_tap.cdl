* an_tap: contacted tap column; no devices. Written apart from the layout.
.SUBCKT an_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
