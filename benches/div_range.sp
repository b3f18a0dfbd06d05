div_range: prescaler ratio at both ends of the input range, and the margin of stages 2 to 4
.include $ROOT/circuit/oditankvco.spice
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Xbias vdd 0 ibias iref_core ibuf idiv1 idiv2 idiv3 idiv4 icnv idet vgvar vglow bias
* Stand-ins for the core reference, the detector and the varactor bias, each near its own level.
XRcore vdd iref_core 0 rppd w=0.5u l=20u
XRdet idet 0 0 rppd w=0.5u l=80u
XRvg vgvar 0 0 rppd w=0.5u l=80u

* TANK STAND-IN
* 0.3 V peak differential, about the smallest swing on any band and corner (band 7 at slow), behind
* half the band 7 tank resistance on each side. The fixture runs switch the chain off.
.param fin=8.5e9 tank_vpk=0.3 chain_on=1 fixtures_on=0
Vtank_p tank_p 0 sin(0.45 {chain_on*tank_vpk/2} {fin})
Vtank_n tank_n 0 sin(0.45 {-chain_on*tank_vpk/2} {fin})
Rtank_p tank_p tkp 80
Rtank_n tank_n tkn 80

* CHAIN
Xbuf vdd 0 tkp tkn outp outn ibuf cml_buffer
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Cpll_p outp 0 20f
Cpll_n outn 0 20f
Ven en 0 {vdd}
Vtm tm_en_src 0 {chain_on*vdd}
Rtm tm_en_src tm_en 1k
Xpre vdd 0 en outp outn tm_en pclk idiv1 idiv2 idiv3 idiv4 icnv oditankvco_prescaler
Cpclk pclk 0 10f

* STAGE FIXTURES
* A trapezoid with 80 ps edges behind the driving stage's own load resistor stands in for stage 1,
* 2 or 3, at the common mode that the chain run measures. Fixture A is a stage loaded by the next
* stage and the converter, fixture B a stage loaded by the converter alone. Each has its own bias
* block.
.param fa=4.25e9 amp_a=0 cm_a=0.9 fb=1.0625e9 amp_b=0 cm_b=0.9
Xbias_a vdd 0 ibias_a nc_a1 nc_a2 nc_a3 ia_dut ia_next nc_a4 ia_cnv nc_a5 nc_a6 nc_a7 bias
Ibias_a vdd ibias_a 50u
Va_p a_src_p 0 pulse({cm_a-amp_a/2} {cm_a+amp_a/2} 0 80p 80p {0.5/fa-80p} {1/fa})
Va_n a_src_n 0 pulse({cm_a+amp_a/2} {cm_a-amp_a/2} 0 80p 80p {0.5/fa-80p} {1/fa})
XRa_p a_src_p a_in_p 0 rsil w=0.5u l=92u
XRa_n a_src_n a_in_n 0 rsil w=0.5u l=92u
Ven_fix en_fix_src 0 {fixtures_on*vdd}
Ren_fix en_fix_src en_fix 1k
Xa_dut vdd 0 a_in_p a_in_n a_out_p a_out_n ia_dut en_fix cml_div2
Xa_next vdd 0 a_out_p a_out_n a_next_p a_next_n ia_next en_fix cml_div2
Xa_cnv vdd 0 a_next_p a_next_n a_pclk ia_cnv en_fix cml2cmos
Ca_1 a_in_p 0 4f
Ca_2 a_in_n 0 4f
Ca_3 a_out_p 0 4f
Ca_4 a_out_n 0 4f
Ca_5 a_next_p 0 4f
Ca_6 a_next_n 0 4f
Ca_7 a_pclk 0 10f
Xbias_b vdd 0 ibias_b nc_b1 nc_b2 nc_b3 nc_b4 nc_b5 ib_dut ib_cnv nc_b6 nc_b7 nc_b8 bias
Ibias_b vdd ibias_b 50u
Vb_p b_src_p 0 pulse({cm_b-amp_b/2} {cm_b+amp_b/2} 0 80p 80p {0.5/fb-80p} {1/fb})
Vb_n b_src_n 0 pulse({cm_b+amp_b/2} {cm_b-amp_b/2} 0 80p 80p {0.5/fb-80p} {1/fb})
XRb_p b_src_p b_in_p 0 rsil w=0.5u l=92u
XRb_n b_src_n b_in_n 0 rsil w=0.5u l=92u
Xb_dut vdd 0 b_in_p b_in_n b_out_p b_out_n ib_dut en_fix cml_div2
Xb_cnv vdd 0 b_out_p b_out_n b_pclk ib_cnv en_fix cml2cmos
Cb_1 b_in_p 0 4f
Cb_2 b_in_n 0 4f
Cb_3 b_out_p 0 4f
Cb_4 b_out_n 0 4f
Cb_5 b_pclk 0 10f
XRnc1 nc_a1 vdd 0 rppd w=0.5u l=20u
XRnc2 nc_b1 vdd 0 rppd w=0.5u l=20u

.control
save v(vdd) v(pclk) v(xpre.d1p) v(xpre.d1n) v(xpre.d2p) v(xpre.d2n) v(xpre.d3p) v(xpre.d3n)
+ v(xbuf.gate_p) v(xbuf.gate_n) v(xpre.xdiv1.bias_p) v(xpre.xdiv1.bias_n)
+ v(a_in_p) v(a_in_n) v(a_out_p) v(a_out_n) v(b_in_p) v(b_in_n) v(b_out_p) v(b_out_n)
+ v(ia_dut) v(ib_dut)
set failed = 0

foreach fin_hz 8.5e9 11.5e9
  if $fin_hz < 1e10
    set end = low
    set t_run = 18n
  else
    set end = high
    set t_run = 14.5n
  end

  * CHAIN OPERATING POINT
  * Every transient is checked at t = 0 against a fresh operating point, because a later run in
  * one ngspice process can start from a false one.
  alterparam fin = $fin_hz
  alterparam chain_on = 1
  alterparam fixtures_on = 0
  reset
  op
    let ref_0 = v(xbuf.gate_p)
  let ref_1 = v(xbuf.gate_n)
  let ref_2 = v(xpre.xdiv1.bias_p)
  let ref_3 = v(xpre.xdiv1.bias_n)
  set ref0 = "$&ref_0"
  set ref1 = "$&ref_1"
  set ref2 = "$&ref_2"
  set ref3 = "$&ref_3"

  * CHAIN
  tran 1p $t_run 0 3p
  let start_error = max(abs(v(xbuf.gate_p)[0] - $ref0), abs(v(xbuf.gate_n)[0] - $ref1))
  let start_error = max(start_error, abs(v(xpre.xdiv1.bias_p)[0] - $ref2))
  let start_error = max(start_error, abs(v(xpre.xdiv1.bias_n)[0] - $ref3))
  set chain_ok = 1
  if start_error > 1m
    echo "error: chain run at the $end end started $&start_error V off its operating point"
    set failed = 1
    set chain_ok = 0
  end

  * RATIO
  * Seven pclk rises at 531 MHz take 13.2 ns after the first, so the low end runs to 18 ns.
  let vmid = 0.5 * mean(v(vdd))
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(pclk)=$&vmid rise=1 td=4n
  meas tran t_last when v(pclk)=$&vmid rise=7 td=4n
  if $chain_ok = 1 and t_first > 0 and t_last > t_first
    let ratio = $fin_hz * (t_last - t_first) / 6
    echo "div_ratio_$end = $&ratio"
  else
    echo "error: no pclk at the $end end"
    set failed = 1
  end

  * REAL INPUTS OF STAGES 2 TO 4
  let d1 = v(xpre.d1p) - v(xpre.d1n)
  let d2 = v(xpre.d2p) - v(xpre.d2n)
  let d3 = v(xpre.d3p) - v(xpre.d3n)
  let c1 = 0.5 * (v(xpre.d1p) + v(xpre.d1n))
  let c2 = 0.5 * (v(xpre.d2p) + v(xpre.d2n))
  let c3 = 0.5 * (v(xpre.d3p) + v(xpre.d3n))
  let in_2 = -1
  let in_3 = -1
  let in_4 = -1
  let cm_2 = -1
  let cm_3 = -1
  let cm_4 = -1
  meas tran in_2 max d1 from=6n to=$t_run
  meas tran in_3 max d2 from=6n to=$t_run
  meas tran in_4 max d3 from=6n to=$t_run
  meas tran cm_2 avg c1 from=6n to=$t_run
  meas tran cm_3 avg c2 from=6n to=$t_run
  meas tran cm_4 avg c3 from=6n to=$t_run
  set in2 = "$&in_2"
  set in3 = "$&in_3"
  set in4 = "$&in_4"
  set cm2 = "$&cm_2"
  set cm3 = "$&cm_3"
  set cm4 = "$&cm_4"

  * FIXTURE OPERATING POINT
  alterparam chain_on = 0
  alterparam fixtures_on = 1
  alterparam amp_a = 0
  alterparam amp_b = 0
  reset
  op
  let fix_ref_0 = v(ia_dut)
  let fix_ref_1 = v(ib_dut)
  set fref0 = "$&fix_ref_0"
  set fref1 = "$&fix_ref_1"

  * SENSITIVITY SEARCH
  * A bisection on the source amplitude between 20 mV and 0.8 V, 16% apart after five runs. A pass
  * needs two windows of three output periods at exactly half the input frequency and more than
  * 0.1 V out. The sensitivity is the amplitude measured at the stage's input on the smallest pass.
  * The largest step is a hundredth of the input period.
  foreach stage 2 3 4
    if $stage = 2
      set divide = 2
      set cm_now = $cm2
      set in_now = $in2
    end
    if $stage = 3
      set divide = 4
      set cm_now = $cm3
      set in_now = $in3
    end
    if $stage = 4
      set divide = 8
      set cm_now = $cm4
      set in_now = $in4
    end
    let f_in = $fin_hz / $divide
    let t_stop = 2n + 15 / f_in
    let t_max = 0.01 / f_in
    set f_in_hz = "$&f_in"
    set t_stop_s = "$&t_stop"
    set t_max_s = "$&t_max"
    if $stage = 4
      alterparam fb = $f_in_hz
      alterparam cm_b = $cm_now
    else
      alterparam fa = $f_in_hz
      alterparam cm_a = $cm_now
    end
    set lo = 0.02
    set hi = 0.8
    set sens = -1
    set tries = 0
    set stage_ok = $chain_ok
    repeat 5
      if $tries = 0
        set amp = $hi
      else
        let geo = sqrt($lo * $hi)
        set amp = "$&geo"
      end
      if $stage = 4
        alterparam amp_a = 0
        alterparam amp_b = $amp
      else
        alterparam amp_a = $amp
        alterparam amp_b = 0
      end
      reset
      tran 1p $t_stop_s 0 $t_max_s
      let start_error = max(abs(v(ia_dut)[0] - $fref0), abs(v(ib_dut)[0] - $fref1))
      if start_error > 1m
        echo "error: stage $stage at the $end end started $&start_error V off its operating point"
        set failed = 1
        set stage_ok = 0
      end
      if $stage = 4
        let vout = v(b_out_p) - v(b_out_n)
        let vin = v(b_in_p) - v(b_in_n)
      else
        let vout = v(a_out_p) - v(a_out_n)
        let vin = v(a_in_p) - v(a_in_n)
      end
      let t1 = -1
      let t2 = -1
      let t3 = -1
      let out_pk = -1
      let in_pk = -1
      meas tran t1 when vout=0 rise=1 td=2n
      meas tran t2 when vout=0 rise=4 td=2n
      meas tran t3 when vout=0 rise=7 td=2n
      meas tran out_pk max vout from=2n to=$t_stop_s
      meas tran in_pk max vin from=2n to=$t_stop_s
      let period_1 = (t2 - t1) * $f_in_hz / 6
      let period_2 = (t3 - t2) * $f_in_hz / 6
      let pass = (t1 gt 0) and (t2 gt t1) and (t3 gt t2) and (abs(period_1 - 1) lt 2m) and (abs(period_2 - 1) lt 2m) and (out_pk gt 0.1)
      if pass > 0
        set hi = $amp
        set sens = "$&in_pk"
      else
        if $tries = 0
          echo "error: stage $stage does not divide a 0.8 V input at the $end end"
          set failed = 1
        end
        set lo = $amp
      end
      let tries = $tries + 1
      set tries = "$&tries"
    end
    if $stage_ok = 1 and $sens > 0
      let margin = $in_now / $sens
      echo "stage{$stage}_margin_$end = $&margin"
      echo "stage{$stage}_input_v_$end = $in_now"
      echo "stage{$stage}_sensitivity_v_$end = $sens"
    end
  end
end
if $failed = 1
  echo "error: div_range failed a check, see above"
end
.endc
.end
