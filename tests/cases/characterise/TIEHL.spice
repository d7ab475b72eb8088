* TIEHL: a tie cell for the characteriser's tests, with no parasitics
.subckt TIEHL HI LO VDD VSS
X0 LO HI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
X1 HI LO VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 pre_layout=0
.ends TIEHL
