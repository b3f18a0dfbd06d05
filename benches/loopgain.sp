small-signal loop gain of the core with coil and loads on band 7
.include $ROOT/circuit/oditankvco.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ibias_on vdd ibias_on 50u
Ibias_off vdd ibias_off 50u
Ven_on en_on 0 {vdd}
Ven_off en_off 0 0
Vtune vtune_src 0 0.2
Rtune vtune_src vtune 1k
Vb2 band2 0 {vdd}
Vb1 band1 0 {vdd}
Vb0 band0 0 {vdd}
Vtm tm_en 0 0

* RUNNING AND DISABLED COPIES
* Both copies share one operating point, so no second analysis has to start from an altered circuit.
.subckt front_copy vdd ibias en vtune band2 band1 band0 tm_en tkp tkn
.include $ROOT/benches/front_loads.inc
.ends
Xon vdd ibias_on en_on vtune band2 band1 band0 tm_en tkp_on tkn_on front_copy
Xoff vdd ibias_off en_off vtune band2 band1 band0 tm_en tkp_off tkn_off front_copy

* PROBES
Iprobe_on tkn_on tkp_on dc 0 ac 1
Iprobe_off tkn_off tkp_off dc 0 ac 1

.control
set num_threads=1
* The pair's negative conductance is the drop in real admittance from the disabled core to the
* running one, each read where its own susceptance crosses zero.
ac lin 1601 6g 14g
let admittance_on = 1 / (v(tkp_on) - v(tkn_on))
let admittance_off = 1 / (v(tkp_off) - v(tkn_off))
let g_on = real(admittance_on)
let b_on = imag(admittance_on)
let g_off = real(admittance_off)
let b_off = imag(admittance_off)
meas ac f_on when b_on=0 cross=1
meas ac conductance_on find g_on at=f_on
meas ac f_off when b_off=0 cross=1
meas ac conductance_off find g_off at=f_off
let loop_gain = (conductance_off - conductance_on) / conductance_off
let tank_ohm = 1 / conductance_off
echo "loop_gain = $&loop_gain"
echo "tank_ohm = $&tank_ohm"
.endc
.end
