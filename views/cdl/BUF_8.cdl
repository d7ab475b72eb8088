* BUF_8: written by amplegate.schematic from the function string, drive and finger width
.SUBCKT BUF_8 X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
MN0 A_B A VSS VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MP0 A_B A VDD VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
MN1 X A_B VSS VSS sg13_lv_nmos w=6.000u l=130.00n ng=6
MP1 X A_B VDD VDD sg13_lv_pmos w=9.000u l=130.00n ng=6
.ENDS
