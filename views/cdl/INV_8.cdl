* INV_8: written by amplegate.schematic from the function string, drive and finger width
.SUBCKT INV_8 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=6.000u l=130.00n ng=6
MP0 Y A VDD VDD sg13_lv_pmos w=9.000u l=130.00n ng=6
.ENDS
