* OAI21_4: written by amplegate.schematic from the function string, drive and finger width
.SUBCKT OAI21_4 Y A1 A2 B1 VDD VSS
*.PININFO Y:O A1:I A2:I B1:I VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_lv_nmos w=3.000u l=130.00n ng=3
MN1 Y A2 n1 VSS sg13_lv_nmos w=3.000u l=130.00n ng=3
MN2 n1 B1 VSS VSS sg13_lv_nmos w=3.000u l=130.00n ng=3
MP0 Y A2 p1 VDD sg13_lv_pmos w=4.500u l=130.00n ng=3
MP1 p1 A1 VDD VDD sg13_lv_pmos w=4.500u l=130.00n ng=3
MP2 Y B1 VDD VDD sg13_lv_pmos w=4.500u l=130.00n ng=3
.ENDS
