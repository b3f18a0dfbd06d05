.subckt run_gate vdd vss en tm_en run
XM1 run_n en mid vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2 mid tm_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM3 run_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM4 run_n tm_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM5 run run_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; drives 300 um of switch gates, about 0.5 pF
XM6 run run_n vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
.ends
