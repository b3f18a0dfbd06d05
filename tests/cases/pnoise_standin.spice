* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE AND FILTERED TAIL
Iref ref 0 0.25m
Xref ref ref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
Rfilt ref tg 100k
Cfilt tg vdd 100p
Xtail ct tg vdd vdd sg13_lv_pmos w=320u l=1u ng=64   ; 16 times the reference
Cct ct 0 5p

* TANK
Lp tkp ct 0.109n
Ln ct tkn 0.109n
Kcoil Lp Ln 0.6
Cd tkp tkn 0.35p
Cp tkp 0 0.3p
Cn tkn 0 0.3p
Rtank tkp tkn 200

* PAIR
Xm1 tkp tkn 0 0 sg13_lv_nmos w=30u l=0.13u ng=6
Xm2 tkn tkp 0 0 sg13_lv_nmos w=30u l=0.13u ng=6

* VARACTORS
Ccp tkp vgp 0.5p
Ccn tkn vgn 0.5p
Xvp vtune vgp vtune 0 sg13_lv_nmos w=10u l=0.5u ng=4
Xvn vtune vgn vtune 0 sg13_lv_nmos w=10u l=0.5u ng=4
Rvgp vgb vgp 2k
Rvgn vgb vgn 2k
Vvgb vgb 0 0.6
Vtune vtune 0 0.3
