* AOI22_2: written by amplegate.schematic from the function string, drive and finger width
.SUBCKT AOI22_2 Y A1 A2 B1 B2 VDD VSS
*.PININFO Y:O A1:I A2:I B1:I B2:I VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MN1 n1 A2 VSS VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MN2 Y B1 n2 VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MN3 n2 B2 VSS VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MP0 Y B1 p1 VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
MP1 Y B2 p1 VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
MP2 p1 A1 VDD VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
MP3 p1 A2 VDD VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
.ENDS
