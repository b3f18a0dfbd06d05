whole circuit from enable with the test-mode counter
.include $ROOT/circuit/oditankvco.spice
.include $ROOT/benches/counter_cosim.inc
* Trapezoidal steps with trtol 20, also for the counter's XSPICE devices (xtrtol), for which
* ngspice would otherwise drop trtol to 1 for the whole circuit: at tt the figures move by
* 0.07% at most against gear with trtol 1, in 39% of its CPU (628 s against 1629 s).
.option method=trap trtol=20
* Tank noise current, 4kT/Rp in 10 ps steps for 300 ohm differential, the band 0 end of the tank
* resistance that the loopgain bench reads (about 170 ohm on band 7 gives a larger current).
.param inoise=1.66u

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u

* CONTROLS
* The job starts from the disabled macro's operating point; en rises at 2 ns. The window with
* the core disabled is a job of its own (whole_disabled.sp), run beside this one.
Ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
Ren en_src en 1k
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 1k
Vb2 band2 0 {vdd}
Vb1 band1 0 0
Vb0 band0 0 0
Vtm tm_en_src 0 {vdd}
Rtm tm_en_src tm_en 1k

* MACRO AND LOADS
* The macro's two halves are placed here, so that the noise current can reach the tank nodes.
Xfront vdd 0 ibias en vtune band2 band1 band0 outp outn det_out det_ref
+ idiv1 idiv2 idiv3 idiv4 icnv tkp tkn oditankvco_front
Xprescaler vdd 0 en outp outn tm_en pclk idiv1 idiv2 idiv3 idiv4 icnv oditankvco_prescaler
Cpll_p outp 0 20f
Cpll_n outn 0 20f
Cdet_out det_out 0 1p
Cdet_ref det_ref 0 1p
Inoise tkp tkn dc 0 trrandom(2 10p 0 {inoise} 0)

* TESTER
* A reset pulse, a 64 ns window that opens 22 ns after en (over the datasheet's minimum of
* 20 ns from en to tm_window), and seven shift clocks after it.
Vrst rst_src 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 23n 0 23.1n {vdd})
Rrst rst_src tm_rst_n 100
Vwin win_src 0 pwl(0 0 24n 0 24.1n {vdd} 88n {vdd} 88.1n 0)
Rwin win_src tm_window 100
Vsclk sclk_src 0 pwl(0 0
+ 94n 0 94.1n {vdd} 95n {vdd} 95.1n 0
+ 96n 0 96.1n {vdd} 97n {vdd} 97.1n 0
+ 98n 0 98.1n {vdd} 99n {vdd} 99.1n 0
+ 100n 0 100.1n {vdd} 101n {vdd} 101.1n 0
+ 102n 0 102.1n {vdd} 103n {vdd} 103.1n 0
+ 104n 0 104.1n {vdd} 105n {vdd} 105.1n 0
+ 106n 0 106.1n {vdd} 107n {vdd} 107.1n 0)
Rsclk sclk_src tm_sclk 100
Rsdo tm_sdo 0 100k
Csdo tm_sdo 0 1p

.control
set xtrtol=20
save v(tkp) v(tkn) v(pclk) v(tm_sclk) v(tm_sdo) v(xfront.xcore.tgate) i(vdd) v(en)
tran 1p 110n 0 3p

* TANK
let half = tm_half_supply
let vd = v(tkp) - v(tkn)
meas tran swing_final max vd from=68n to=88n
let threshold = 0.9 * swing_final
meas tran t_en when v(en)=$&half rise=1
meas tran t_90 when vd=threshold rise=1 td=2n
meas tran tank_t1 when vd=0 rise=1 td=48n
meas tran tank_t2 when vd=0 rise=361 td=48n
let freq = 360 / (tank_t2 - tank_t1)

* PCLK
* pclk may be missing where the prescaler fails; its period then reads 0 and the runner
* withholds divide_ratio.
let pclk_t1 = 0
let pclk_t2 = 0
meas tran pclk_t1 when v(pclk)=$&half rise=1 td=48n
meas tran pclk_t2 when v(pclk)=$&half rise=21 td=48n

* TAIL GATE AT ENABLE
meas tran tgate_before find v(xfront.xcore.tgate) at=1.5n
meas tran tgate_low min v(xfront.xcore.tgate) from=2n to=32n
meas tran tgate_high max v(xfront.xcore.tgate) from=2n to=32n

* SUPPLY
meas tran supply_current avg i(vdd) from=48n to=88n

* SERIAL READOUT
* tm_sdo at each of the seven falling shift-clock edges, most significant bit first.
meas tran sdo_1 find v(tm_sdo) when v(tm_sclk)=$&half fall=1
meas tran sdo_2 find v(tm_sdo) when v(tm_sclk)=$&half fall=2
meas tran sdo_3 find v(tm_sdo) when v(tm_sclk)=$&half fall=3
meas tran sdo_4 find v(tm_sdo) when v(tm_sclk)=$&half fall=4
meas tran sdo_5 find v(tm_sdo) when v(tm_sclk)=$&half fall=5
meas tran sdo_6 find v(tm_sdo) when v(tm_sclk)=$&half fall=6
meas tran sdo_7 find v(tm_sdo) when v(tm_sclk)=$&half fall=7

* FIGURES, read by benches/whole_run.py
let freq_hz = freq
let startup_ns = (t_90 - t_en) * 1e9
let tail_step_mv = 1000 * max(abs(tgate_low - tgate_before), abs(tgate_high - tgate_before))
let power_mw = -1000 * supply_current * @vdd[dc]
let pclk_period = (pclk_t2 - pclk_t1) / 20
echo "wholepoint swing_vpk $&swing_final"
echo "wholepoint freq_hz $&freq_hz"
echo "wholepoint startup_ns $&startup_ns"
echo "wholepoint tail_step_mv $&tail_step_mv"
echo "wholepoint power_mw $&power_mw"
echo "wholepoint pclk_period $&pclk_period"
echo "wholepoint sdo $&sdo_1 $&sdo_2 $&sdo_3 $&sdo_4 $&sdo_5 $&sdo_6 $&sdo_7"
.endc
.end
