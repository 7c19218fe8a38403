* an_fill1: one-site filler; no devices. Written apart from the layout.
.SUBCKT an_fill1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
