* Front end with the first divider as the buffer's load, for the benches that leave the prescaler out
Xfront vdd 0 ibias en vtune band2 band1 band0 outp outn det_out det_ref
+ idiv1 idiv2 idiv3 idiv4 icnv tkp tkn oditankvco_front
Xdiv1 vdd 0 outp outn d1p d1n idiv1 tm_en cml_div2_first
Cpll_p outp 0 20f
Cpll_n outn 0 20f
Cdet_out det_out 0 1p
Cdet_ref det_ref 0 1p

* The other prescaler branches go into loads near their running voltage.
Rdiv2 idiv2 0 30k
Rdiv3 idiv3 0 30k
Rdiv4 idiv4 0 30k
Rcnv icnv 0 30k
