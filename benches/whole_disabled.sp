whole circuit with the core disabled, a test-mode window that must count nothing
.include $ROOT/circuit/oditankvco.spice
.include $ROOT/benches/counter_cosim.inc
* Trapezoidal steps with trtol 20, also for the counter's XSPICE devices (xtrtol), for which
* ngspice would otherwise drop trtol to 1 for the whole circuit.
.option method=trap trtol=20

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u

* CONTROLS
* en stays low: the window of the tester's sequence that is taken before enable, from the
* disabled macro's operating point, as a job of its own beside whole.sp. The tank carries no
* noise current here: with no tail current it has no gain to lift it.
Ven en 0 0
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 1k
Vb2 band2 0 {vdd}
Vb1 band1 0 0
Vb0 band0 0 0
Vtm tm_en_src 0 {vdd}
Rtm tm_en_src tm_en 1k

* MACRO AND LOADS
Xfront vdd 0 ibias en vtune band2 band1 band0 outp outn det_out det_ref
+ idiv1 idiv2 idiv3 idiv4 icnv tkp tkn oditankvco_front
Xprescaler vdd 0 en outp outn tm_en pclk idiv1 idiv2 idiv3 idiv4 icnv oditankvco_prescaler
Cpll_p outp 0 20f
Cpll_n outn 0 20f
Cdet_out det_out 0 1p
Cdet_ref det_ref 0 1p

* TESTER
* A reset pulse, a 64 ns window and seven shift clocks, as in whole.sp.
Vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd})
Rrst rst_src tm_rst_n 100
Vwin win_src 0 pwl(0 0 3n 0 3.1n {vdd} 67n {vdd} 67.1n 0)
Rwin win_src tm_window 100
Vsclk sclk_src 0 pwl(0 0
+ 68n 0 68.1n {vdd} 69n {vdd} 69.1n 0
+ 70n 0 70.1n {vdd} 71n {vdd} 71.1n 0
+ 72n 0 72.1n {vdd} 73n {vdd} 73.1n 0
+ 74n 0 74.1n {vdd} 75n {vdd} 75.1n 0
+ 76n 0 76.1n {vdd} 77n {vdd} 77.1n 0
+ 78n 0 78.1n {vdd} 79n {vdd} 79.1n 0
+ 80n 0 80.1n {vdd} 81n {vdd} 81.1n 0)
Rsclk sclk_src tm_sclk 100
Rsdo tm_sdo 0 100k
Csdo tm_sdo 0 1p

.control
set xtrtol=20
save v(tkp) v(tkn) v(pclk) v(tm_sclk) v(tm_sdo)
* Nothing oscillates, so the step is left to the error control up to 20 ps.
tran 1p 84n 0 20p
let half = tm_half_supply
let vd = v(tkp) - v(tkn)
meas tran tank_max max vd from=10n to=82n
meas tran tank_min min vd from=10n to=82n
meas tran pclk_off_max max v(pclk) from=10n to=82n
meas tran pclk_off_min min v(pclk) from=10n to=82n
meas tran sdo_1 find v(tm_sdo) when v(tm_sclk)=$&half fall=1
meas tran sdo_2 find v(tm_sdo) when v(tm_sclk)=$&half fall=2
meas tran sdo_3 find v(tm_sdo) when v(tm_sclk)=$&half fall=3
meas tran sdo_4 find v(tm_sdo) when v(tm_sclk)=$&half fall=4
meas tran sdo_5 find v(tm_sdo) when v(tm_sclk)=$&half fall=5
meas tran sdo_6 find v(tm_sdo) when v(tm_sclk)=$&half fall=6
meas tran sdo_7 find v(tm_sdo) when v(tm_sclk)=$&half fall=7
let tank_idle_swing = tank_max - tank_min
let pclk_idle_swing = pclk_off_max - pclk_off_min
echo "wholepoint tank_idle_swing $&tank_idle_swing"
echo "wholepoint pclk_idle_swing $&pclk_idle_swing"
echo "wholepoint sdo $&sdo_1 $&sdo_2 $&sdo_3 $&sdo_4 $&sdo_5 $&sdo_6 $&sdo_7"
.endc
.end
