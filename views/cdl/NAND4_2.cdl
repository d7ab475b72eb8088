* NAND4_2: written by amplegate.schematic from the function string, drive and finger width
.SUBCKT NAND4_2 Y A B C D VDD VSS
*.PININFO Y:O A:I B:I C:I D:I VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MN1 n1 B n2 VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MN2 n2 C n3 VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MN3 n3 D VSS VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MP0 Y A VDD VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
MP1 Y B VDD VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
MP2 Y C VDD VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
MP3 Y D VDD VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
.ENDS
