div_static: first divider stage with a silent tank, which must hold one state
Vdd vdd 0 {vdd}
Vpre vdd_pre 0 {vdd}

* TANK STAND-IN
* The tank is silent except for one 100 ps, 40 mV differential step at 1 ns. The step knocks the
* divider off any balanced operating point that the solver may have found, so the run shows its own
* behaviour rather than the symmetry of the netlist.
Vtank_p tank_p 0 pulse(0.55 0.57 1n 20p 20p 100p 1)
Vtank_n tank_n 0 pulse(0.55 0.53 1n 20p 20p 100p 1)
Rtank_p tank_p inp 80
Rtank_n tank_n inn 80

* BIAS AND ENABLE
Iref_buf 0 iref_buf 40u
Iref_d1 0 iref_d1 40u
Iref_d2 0 iref_d2 20u
Vtm_en tm_en_src 0 {vdd}
Rtm_en tm_en_src tm_en 1k

* BUFFER AND STAGES
Xbuf vdd 0 inp inn outp outn iref_buf cml_buffer
Cpin_p outp 0 20f
Cpin_n outn 0 20f
Xd1 vdd_pre 0 outp outn d1p d1n iref_d1 tm_en cml_div2_first
Xd2 vdd_pre 0 d1p d1n d2p d2n iref_d2 tm_en cml_div2

.option method=gear reltol=1e-4
.save v(d1p) v(d1n)

.control
tran 1p 25n 5n 5p
let vdiff = v(d1p) - v(d1n)
let polarity = vdiff/(abs(vdiff) + 1e-9)
let last = length(polarity) - 1
let next_last = last - 1
let before = polarity[0,$&next_last]
let after = polarity[1,$&last]
let div_static_toggles = floor(mean(0.5*(1 - before*after))*length(before) + 0.5)
echo "div_static_toggles = $&div_static_toggles"
let div_static_vdiff_mv = abs(mean(vdiff))*1000
echo "div_static_vdiff_mv = $&div_static_vdiff_mv"
.endc
.end
