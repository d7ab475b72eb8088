* TAP: written by amplegate.schematic from the function string, drive and finger width
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
