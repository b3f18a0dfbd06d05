* Front end and first divider for the phase-noise estimate
.include $ROOT/circuit/oditankvco.spice

* SUPPLY AND CONTROLS
* vtune comes from an ideal source here, so the loop filter's own noise stays out of the estimate.
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Ven en 0 {vdd}
Vtune vtune 0 0.2
Vb2 band2 0 {vdd}
Vb1 band1 0 {vdd}
Vb0 band0 0 {vdd}
Vtm tm_en 0 0

* FRONT END AND LOADS
Xfront vdd 0 ibias en vtune band2 band1 band0 outp outn det_out det_ref
+ idiv1 idiv2 idiv3 idiv4 icnv tkp tkn oditankvco_front
Xdiv1 vdd 0 outp outn d1p d1n idiv1 tm_en cml_div2_first
Cpll_p outp 0 20f
Cpll_n outn 0 20f
Cdet_out det_out 0 1p
Cdet_ref det_ref 0 1p
Rdiv2 idiv2 0 30k
Rdiv3 idiv3 0 30k
Rdiv4 idiv4 0 30k
Rcnv icnv 0 30k
