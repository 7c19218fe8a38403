* an_fill4: four-site filler; no devices. Written apart from the layout.
.SUBCKT an_fill4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
