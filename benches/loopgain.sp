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
Xon vdd 0 ibias_on en_on vtune band2 band1 band0 outp_on outn_on det_out_on det_ref_on
+ idiv1_on idiv2_on idiv3_on idiv4_on icnv_on tkp_on tkn_on oditankvco_front
Xdiv_on vdd 0 outp_on outn_on d1p_on d1n_on idiv1_on tm_en cml_div2_first
Cpll_p_on outp_on 0 20f
Cpll_n_on outn_on 0 20f
Cdet_out_on det_out_on 0 1p
Cdet_ref_on det_ref_on 0 1p
Rdiv2_on idiv2_on 0 30k
Rdiv3_on idiv3_on 0 30k
Rdiv4_on idiv4_on 0 30k
Rcnv_on icnv_on 0 30k

Xoff vdd 0 ibias_off en_off vtune band2 band1 band0 outp_off outn_off det_out_off det_ref_off
+ idiv1_off idiv2_off idiv3_off idiv4_off icnv_off tkp_off tkn_off oditankvco_front
Xdiv_off vdd 0 outp_off outn_off d1p_off d1n_off idiv1_off tm_en cml_div2_first
Cpll_p_off outp_off 0 20f
Cpll_n_off outn_off 0 20f
Cdet_out_off det_out_off 0 1p
Cdet_ref_off det_ref_off 0 1p
Rdiv2_off idiv2_off 0 30k
Rdiv3_off idiv3_off 0 30k
Rdiv4_off idiv4_off 0 30k
Rcnv_off icnv_off 0 30k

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
