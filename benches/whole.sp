whole circuit from enable with the test-mode counter
.include $ROOT/circuit/oditankvco.spice
.include $ROOT/benches/counter_cosim.inc
.option method=gear reltol=1e-4
* Tank noise current 4kT/Rp for about 300 ohm differential, as .noise gives for the loaded tank, in 10 ps steps.
.param inoise=1.66u

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u

* CONTROLS
* en rises at 100 ns, after a first window taken with the core disabled.
Ven en_src 0 pwl(0 0 100n 0 100.1n {vdd})
Ren en_src en 1k
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 1k
Vb2 band2 0 {vdd}
Vb1 band1 0 0
Vb0 band0 0 0
Vtm tm_en_src 0 {vdd}
Rtm tm_en_src tm_en 1k

* MACRO AND LOADS
Xmacro vdd 0 ibias en vtune band2 band1 band0 outp outn tm_en pclk det_out det_ref oditankvco
Cpll_p outp 0 20f
Cpll_n outn 0 20f
Cdet_out det_out 0 1p
Cdet_ref det_ref 0 1p
Inoise xmacro.xfront.tkp xmacro.xfront.tkn dc 0 trrandom(2 10p 0 {inoise} 0)

* TESTER
* Reset pulses before each window, 64 ns windows, seven shift clocks after each.
Vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd}
+ 130n {vdd} 130.1n 0 131n 0 131.1n {vdd})
Rrst rst_src tm_rst_n 100
Vwin win_src 0 pwl(0 0 3n 0 3.1n {vdd} 67n {vdd} 67.1n 0
+ 133n 0 133.1n {vdd} 197n {vdd} 197.1n 0)
Rwin win_src tm_window 100
Vsclk sclk_src 0 pwl(0 0
+ 70n 0 70.1n {vdd} 72n {vdd} 72.1n 0 74n 0 74.1n {vdd} 76n {vdd} 76.1n 0
+ 78n 0 78.1n {vdd} 80n {vdd} 80.1n 0 82n 0 82.1n {vdd} 84n {vdd} 84.1n 0
+ 86n 0 86.1n {vdd} 88n {vdd} 88.1n 0 90n 0 90.1n {vdd} 92n {vdd} 92.1n 0
+ 94n 0 94.1n {vdd} 96n {vdd} 96.1n 0
+ 200n 0 200.1n {vdd} 202n {vdd} 202.1n 0 204n 0 204.1n {vdd} 206n {vdd} 206.1n 0
+ 208n 0 208.1n {vdd} 210n {vdd} 210.1n 0 212n 0 212.1n {vdd} 214n {vdd} 214.1n 0
+ 216n 0 216.1n {vdd} 218n {vdd} 218.1n 0 220n 0 220.1n {vdd} 222n {vdd} 222.1n 0
+ 224n 0 224.1n {vdd} 226n {vdd} 226.1n 0)
Rsclk sclk_src tm_sclk 100
Rsdo tm_sdo 0 100k
Csdo tm_sdo 0 1p

.control
save v(xmacro.xfront.tkp) v(xmacro.xfront.tkn) v(pclk) v(tm_sclk) v(tm_sdo) v(xmacro.xfront.xcore.tgate) i(vdd) v(en)
tran 1p 228n 0 3p

* TANK
let vd = v(xmacro.xfront.tkp) - v(xmacro.xfront.tkn)
meas tran swing_final max vd from=180n to=197n
let threshold = 0.9 * swing_final
meas tran t_en when v(en)=0.6 rise=1
meas tran t_90 when vd=threshold rise=1 td=100n
meas tran tank_t1 when vd=0 rise=1 td=150n
meas tran tank_t2 when vd=0 rise=401 td=150n
let freq = 400 / (tank_t2 - tank_t1)

* PCLK
meas tran pclk_t1 when v(pclk)=0.6 rise=1 td=150n
meas tran pclk_t2 when v(pclk)=0.6 rise=26 td=150n
let pclk_freq = 25 / (pclk_t2 - pclk_t1)
meas tran pclk_off_max max v(pclk) from=10n to=95n
meas tran pclk_off_min min v(pclk) from=10n to=95n

* TAIL GATE AT ENABLE
meas tran tgate_before find v(xmacro.xfront.xcore.tgate) at=99n
meas tran tgate_low min v(xmacro.xfront.xcore.tgate) from=100n to=130n
meas tran tgate_high max v(xmacro.xfront.xcore.tgate) from=100n to=130n

* SUPPLY
meas tran supply_current avg i(vdd) from=150n to=197n

* SERIAL READOUTS
* meas is not used here because it prints every result as a figure.
let half = @vdd[dc] / 2
let points = length(v(tm_sclk))
let sclk_high = v(tm_sclk) gt half
let falls = sclk_high[0,points-2] * (1 - sclk_high[1,points-1])
let rank = floor(avg(falls) * (vector(points-1) + 1) + 0.5)
let sdo = v(tm_sdo)[1,points-1]
let counts = vector(2)
let cleans = vector(2)
let readout = 0
while readout < 2
  let first_fall = 1 + 7 * readout
  let count = 0
  let clean = 1
  let edge = first_fall
  while edge < first_fall + 7
    let pick = falls * (rank eq edge)
    let level = mean(pick * sdo) * (points - 1)
    if abs(mean(pick) * (points - 1) - 1) > 0.01
      let clean = 0
    end
    if level > 1.6 * half
      let count = 2 * count + 1
    else
      if level < 0.4 * half and level > -0.4 * half
        let count = 2 * count
      else
        let clean = 0
      end
    end
    let edge = edge + 1
  end
  let counts[readout] = count
  let cleans[readout] = clean
  let readout = readout + 1
end

* FIGURES
* Every swing or period figure is withheld when the final swing is under 0.15 V peak differential.
if swing_final < 0.15
  echo "error: final swing under 0.15 V peak differential"
else
  let freq_ghz = freq / 1e9
  let divide_ratio = freq / pclk_freq
  let startup_ns = (t_90 - t_en) * 1e9
  let tail_step_mv = 1000 * max(abs(tgate_low - tgate_before), abs(tgate_high - tgate_before))
  let power_mw = -1000 * supply_current * @vdd[dc]
  let swing_vpk = swing_final
  let pclk_idle_swing = pclk_off_max - pclk_off_min
  echo "freq_ghz = $&freq_ghz"
  echo "divide_ratio = $&divide_ratio"
  echo "startup_ns = $&startup_ns"
  echo "swing_vpk = $&swing_vpk"
  echo "tail_step_mv = $&tail_step_mv"
  echo "power_mw = $&power_mw"
  echo "pclk_idle_swing = $&pclk_idle_swing"
  if cleans[0] = 1 and cleans[1] = 1
    let count_disabled = counts[0]
    let count = counts[1]
    let expected = 64e-9 * freq / 16
    let count_error = abs(count - expected)
    echo "count_disabled = $&count_disabled"
    echo "count = $&count"
    echo "count_error = $&count_error"
  else
    echo "error: tm_sdo did not resolve to clean levels"
  end
end
.endc
.end
