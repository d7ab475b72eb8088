* INV_2: a two-finger inverter for the characteriser's tests, with no parasitics
.subckt INV_2 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0
X3 VDD A Y VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0
.ends INV_2
