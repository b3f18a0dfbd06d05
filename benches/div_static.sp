div_static: prescaler with a silent tank, where stage 1, stage 2 and pclk must all hold still
Vdd vdd 0 {vdd}
Vpre vdd_pre 0 {vdd}

* TANK STAND-IN
* The tank is silent except for one 100 ps, 40 mV differential step at 1 ns. The step knocks the
* dividers off any balanced operating point that the solver may have found, so the run shows their
* own behaviour rather than the symmetry of the netlist.
Vtank_p tank_p 0 pulse(0.42 0.44 1n 20p 20p 100p 1)
Vtank_n tank_n 0 pulse(0.42 0.40 1n 20p 20p 100p 1)
Rtank_p tank_p inp 80
Rtank_n tank_n inn 80

* BIAS AND ENABLE
Iref_buf 0 iref_buf 40u
Iref_d1 0 iref_d1 40u
Iref_d2 0 iref_d2 20u
Iref_d3 0 iref_d3 20u
Iref_d4 0 iref_d4 20u
Iref_conv 0 iref_conv 20u
Vtm_en tm_en_src 0 {vdd}
Rtm_en tm_en_src tm_en 1k

* CHAIN
Xbuf vdd 0 inp inn outp outn iref_buf cml_buffer
Cpin_p outp 0 20f
Cpin_n outn 0 20f
Xd1 vdd_pre 0 outp outn d1p d1n iref_d1 tm_en cml_div2_first
Xd2 vdd_pre 0 d1p d1n d2p d2n iref_d2 tm_en cml_div2
Xd3 vdd_pre 0 d2p d2n d3p d3n iref_d3 tm_en cml_div2
Xd4 vdd_pre 0 d3p d3n d4p d4n iref_d4 tm_en cml_div2
Xconv vdd_pre 0 d4p d4n pclk iref_conv tm_en cml2cmos
Ccount pclk 0 10f

.option method=gear reltol=1e-4
.save v(d1p) v(d1n) v(d2p) v(d2n) v(pclk) v(vdd)

.control
tran 1p 16n 5n 5p

* STAGE 1
let vdiff = v(d1p) - v(d1n)
let polarity = vdiff/(abs(vdiff) + 1e-9)
let last = length(polarity) - 1
let next_last = last - 1
let before = polarity[0,$&next_last]
let after = polarity[1,$&last]
let stage1_toggles = floor(mean(0.5*(1 - before*after))*length(before) + 0.5)
let div_static_vdiff_mv = abs(mean(vdiff))*1000

* STAGE 2
let vdiff = v(d2p) - v(d2n)
let polarity = vdiff/(abs(vdiff) + 1e-9)
let before = polarity[0,$&next_last]
let after = polarity[1,$&last]
let stage2_toggles = floor(mean(0.5*(1 - before*after))*length(before) + 0.5)

* PCLK
let vdiff = v(pclk) - 0.5*mean(v(vdd))
let polarity = vdiff/(abs(vdiff) + 1e-9)
let before = polarity[0,$&next_last]
let after = polarity[1,$&last]
let pclk_toggles = floor(mean(0.5*(1 - before*after))*length(before) + 0.5)

* Every crossing counts against the row, so a static stage 1 with a free-running stage 2 still fails.
let div_static_toggles = stage1_toggles + stage2_toggles + pclk_toggles
echo "div_static_toggles = $&div_static_toggles"
echo "div_static_stage1_toggles = $&stage1_toggles"
echo "div_static_stage2_toggles = $&stage2_toggles"
echo "div_static_pclk_toggles = $&pclk_toggles"
echo "div_static_vdiff_mv = $&div_static_vdiff_mv"
.endc
.end
