* FILL: written by amplegate.schematic from the function string, drive and finger width
.SUBCKT FILL VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
