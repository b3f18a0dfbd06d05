bias network settling from power-up with the oscillator disabled
* Run by benches/quasi_static_run.py on the quasi-static cards: with the core disabled no device
* carries the carrier.
.include $ROOT/circuit/oditankvco.spice
.option method=gear reltol=1e-4

* POWER-UP
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias vdd ibias pwl(0 0 1u 50u)

* CONTROLS HELD LOW
Ven en 0 0
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 1k
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0
Vtm tm_en 0 0

* MACRO AND LOADS
Xmacro vdd 0 ibias en vtune band2 band1 band0 outp outn tm_en pclk det_out det_ref oditankvco
Cpll_p outp 0 20f
Cpll_n outn 0 20f
Cdet_out det_out 0 1p
Cdet_ref det_ref 0 1p
Cpclk pclk 0 10f

.control
save v(xmacro.xfront.xcore.tgate) v(vdd) v(xmacro.xfront.vgvar) v(xmacro.xfront.xcore.vgf)
tran 20n 150u 0 200n
let gate = v(xmacro.xfront.xcore.tgate)
let final = gate[length(gate) - 1]
let outside = abs(gate - final) gt (0.01 * abs(final))
let last_outside = vecmax(outside * time)
let settle_us = last_outside * 1e6
let tail_gate_v = final
let vgf = v(xmacro.xfront.xcore.vgf)
let vgf_final = vgf[length(vgf) - 1]
let vgf_outside = abs(vgf - vgf_final) gt (0.01 * abs(vgf_final))
let vgf_settle_us = vecmax(vgf_outside * time) * 1e6
echo "settle_us = $&settle_us"
echo "tail_gate_v = $&tail_gate_v"
echo "varactor_bias_settle_us = $&vgf_settle_us"
.endc
.end
