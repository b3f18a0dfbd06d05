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

* FRONT END AND LOADS
.include $ROOT/benches/front_loads.inc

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
