small-signal loop gain of the core with coil and loads on band 7
.include $ROOT/circuit/oditankvco.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Ven en 0 {vdd}
Vtune vtune_src 0 0.2
Rtune vtune_src vtune 1k
Vb2 band2 0 {vdd}
Vb1 band1 0 {vdd}
Vb0 band0 0 {vdd}
Vtm tm_en 0 0

* FRONT END AND THE FIRST DIVIDER AS THE BUFFER'S LOAD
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

* PROBE
Iprobe tkn tkp dc 0 ac 1

.control
* The pair's negative conductance is the drop in real admittance from the disabled core to the running one,
* each read where its own susceptance crosses zero.
ac lin 1201 6g 14g
let admittance = 1 / (v(tkp) - v(tkn))
let g_on = real(admittance)
let b_on = imag(admittance)
meas ac f_on when b_on=0 cross=1
meas ac conductance_on find g_on at=f_on
alter ven dc = 0
ac lin 1201 6g 14g
let admittance = 1 / (v(tkp) - v(tkn))
let g_off = real(admittance)
let b_off = imag(admittance)
meas ac f_off when b_off=0 cross=1
meas ac conductance_off find g_off at=f_off
let loop_gain = (conductance_off - ac1.conductance_on) / conductance_off
let tank_ohm = 1 / conductance_off
echo "loop_gain = $&loop_gain"
echo "tank_ohm = $&tank_ohm"
.endc
.end
