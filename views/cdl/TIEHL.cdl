* TIEHL: written by amplegate.schematic from the function string, drive and finger width
.SUBCKT TIEHL HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 LO HI VSS VSS sg13_lv_nmos w=1.000u l=130.00n ng=1
MP0 HI LO VDD VDD sg13_lv_pmos w=1.500u l=130.00n ng=1
.ENDS
