* NOR3_2: written by amplegate.schematic from the function string, drive and finger width
.SUBCKT NOR3_2 Y A B C VDD VSS
*.PININFO Y:O A:I B:I C:I VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MN1 Y B VSS VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MN2 Y C VSS VSS sg13_lv_nmos w=2.000u l=130.00n ng=2
MP0 Y C p1 VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
MP1 p1 B p2 VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
MP2 p2 A VDD VDD sg13_lv_pmos w=3.000u l=130.00n ng=2
.ENDS
