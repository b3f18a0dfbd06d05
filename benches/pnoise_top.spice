* Front end and first divider for the phase-noise estimate
.include $ROOT/circuit/oditankvco.spice

* SUPPLY AND CONTROLS
* vtune comes from an ideal source here, so the loop filter's own noise stays out of the estimate.
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Ven en 0 {vdd}
Vtune vtune 0 1.0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0
Vtm tm_en 0 0

* FRONT END AND LOADS
.include $ROOT/benches/front_loads.inc
