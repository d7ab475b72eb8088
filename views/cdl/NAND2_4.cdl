* NAND2_4: written by amplegate.schematic from the function string, drive and finger width
.SUBCKT NAND2_4 Y A B VDD VSS
*.PININFO Y:O A:I B:I VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=3.000u l=130.00n ng=3
MN1 n1 B VSS VSS sg13_lv_nmos w=3.000u l=130.00n ng=3
MP0 Y A VDD VDD sg13_lv_pmos w=4.500u l=130.00n ng=3
MP1 Y B VDD VDD sg13_lv_pmos w=4.500u l=130.00n ng=3
.ENDS
