whole circuit from enable with the test-mode counter
.include $ROOT/circuit/oditankvco.spice
.include $ROOT/benches/counter_cosim.inc
.option method=gear reltol=1e-4
* Tank noise current, 4kT/Rp in 10 ps steps for 300 ohm differential, the band 0 end of the tank
* resistance that the loopgain bench reads (about 170 ohm on band 7 gives a larger current).
.param inoise=1.66u

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u

* CONTROLS
* en rises at 84 ns, after a first window taken with the core disabled.
Ven en_src 0 pwl(0 0 84n 0 84.1n {vdd})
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
* Reset pulses before each window, 64 ns windows, seven shift clocks after each. The enabled
* window opens 22 ns after en, over the datasheet's minimum of 20 ns from en to tm_window.
Vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd}
+ 104n {vdd} 104.1n 0 105n 0 105.1n {vdd})
Rrst rst_src tm_rst_n 100
Vwin win_src 0 pwl(0 0 3n 0 3.1n {vdd} 67n {vdd} 67.1n 0
+ 106n 0 106.1n {vdd} 170n {vdd} 170.1n 0)
Rwin win_src tm_window 100
Vsclk sclk_src 0 pwl(0 0
+ 68n 0 68.1n {vdd} 69n {vdd} 69.1n 0
+ 70n 0 70.1n {vdd} 71n {vdd} 71.1n 0
+ 72n 0 72.1n {vdd} 73n {vdd} 73.1n 0
+ 74n 0 74.1n {vdd} 75n {vdd} 75.1n 0
+ 76n 0 76.1n {vdd} 77n {vdd} 77.1n 0
+ 78n 0 78.1n {vdd} 79n {vdd} 79.1n 0
+ 80n 0 80.1n {vdd} 81n {vdd} 81.1n 0
+ 176n 0 176.1n {vdd} 177n {vdd} 177.1n 0
+ 178n 0 178.1n {vdd} 179n {vdd} 179.1n 0
+ 180n 0 180.1n {vdd} 181n {vdd} 181.1n 0
+ 182n 0 182.1n {vdd} 183n {vdd} 183.1n 0
+ 184n 0 184.1n {vdd} 185n {vdd} 185.1n 0
+ 186n 0 186.1n {vdd} 187n {vdd} 187.1n 0
+ 188n 0 188.1n {vdd} 189n {vdd} 189.1n 0)
Rsclk sclk_src tm_sclk 100
Rsdo tm_sdo 0 100k
Csdo tm_sdo 0 1p

.control
save v(tkp) v(tkn) v(pclk) v(tm_sclk) v(tm_sdo) v(xfront.xcore.tgate) i(vdd) v(en)
tran 1p 192n 0 3p

* TANK
let half = tm_half_supply
let vd = v(tkp) - v(tkn)
meas tran swing_final max vd from=150n to=170n
let threshold = 0.9 * swing_final
meas tran t_en when v(en)=$&half rise=1
meas tran t_90 when vd=threshold rise=1 td=84n
meas tran tank_t1 when vd=0 rise=1 td=130n
meas tran tank_t2 when vd=0 rise=361 td=130n
let freq = 360 / (tank_t2 - tank_t1)

* PCLK
* pclk may be missing where the prescaler fails, so its measures start from 0 and are checked below.
let pclk_t1 = 0
let pclk_t2 = 0
meas tran pclk_t1 when v(pclk)=$&half rise=1 td=130n
meas tran pclk_t2 when v(pclk)=$&half rise=21 td=130n
meas tran pclk_off_max max v(pclk) from=10n to=82n
meas tran pclk_off_min min v(pclk) from=10n to=82n

* TAIL GATE AT ENABLE
meas tran tgate_before find v(xfront.xcore.tgate) at=83n
meas tran tgate_low min v(xfront.xcore.tgate) from=84n to=114n
meas tran tgate_high max v(xfront.xcore.tgate) from=84n to=114n

* SUPPLY
meas tran supply_current avg i(vdd) from=130n to=170n

* SERIAL READOUTS
* meas is not used here because it prints every result as a figure.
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
  let startup_ns = (t_90 - t_en) * 1e9
  let tail_step_mv = 1000 * max(abs(tgate_low - tgate_before), abs(tgate_high - tgate_before))
  let power_mw = -1000 * supply_current * @vdd[dc]
  let swing_vpk = swing_final
  let pclk_idle_swing = pclk_off_max - pclk_off_min
  echo "freq_ghz = $&freq_ghz"
  if pclk_t1 > 0 and pclk_t2 > pclk_t1
    let divide_ratio = freq * (pclk_t2 - pclk_t1) / 20
    echo "divide_ratio = $&divide_ratio"
  else
    echo "no pclk after enable, so divide_ratio is withheld"
  end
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
    echo "tm_sdo did not resolve to clean levels, so the counts are withheld"
  end
end
.endc
.end
