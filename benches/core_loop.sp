small-signal loop gain of the drawn core alone with its coil on band 7
.include $ROOT/circuit/coil.spice

* SUPPLY, REFERENCE AND CONTROLS
Vdd vdd 0 {vdd}
Iref iref 0 200u
Vgvar vgvar_src 0 1.0
Rgvar vgvar_src vgvar 10k
Vglow vglow_src 0 0.75
Rglow vglow_src vglow 10k
Ven en 0 {vdd}
Vtune vtune_src 0 0.2
Rtune vtune_src vtune 1k
Vb2 band2 0 {vdd}
Vb1 band1 0 {vdd}
Vb0 band0 0 {vdd}

* CORE AND COIL
Xcore vdd 0 tkp tkn ct vtune band2 band1 band0 en iref vgvar vglow vco_core
Xcoil tkp tkn ct coil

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
let core_loop_gain = (conductance_off - ac1.conductance_on) / conductance_off
echo "core_loop_gain = $&core_loop_gain"
.endc
.end
