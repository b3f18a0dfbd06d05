stage1_margin: input amplitude of prescaler stage 1 over its sensitivity, behind the real buffer
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Xbias vdd 0 ibias iref_core ibuf idiv1 idiv2 idiv3 idiv4 icnv idet vgvar vglow bias
* Stand-ins for the core reference, the detector and the varactor bias, each near its own level.
XRcore vdd iref_core 0 rppd w=0.5u l=20u
XRdet idet 0 0 rppd w=0.5u l=80u
XRvg vgvar 0 0 rppd w=0.5u l=80u
XRcnv icnv 0 0 rppd w=0.5u l=40u
XRd3 idiv3 0 0 rppd w=0.5u l=40u
XRd4 idiv4 0 0 rppd w=0.5u l=40u

* TANK STAND-IN
* The real swing is 0.3 V peak differential, about the smallest on any band and corner (band 7 at
* slow), behind half the band 7 tank resistance on each side. The search scales it.
.param fin=8.5e9 tank_vpk=0.3
Vtank_p tank_p 0 sin(0.45 {tank_vpk/2} {fin})
Vtank_n tank_n 0 sin(0.45 {-tank_vpk/2} {fin})
Rtank_p tank_p tkp 80
Rtank_n tank_n tkn 80

* BUFFER, STAGE 1 AND ITS LOAD
* Pin and wire loads as in the assembly.
Xbuf vdd 0 tkp tkn outp outn ibuf cml_buffer
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Cpll_p outp 0 20f
Cpll_n outn 0 20f
Ven en 0 {vdd}
Xdiv1 vdd 0 outp outn d1p d1n idiv1 en cml_div2_first
Xdiv2 vdd 0 d1p d1n d2p d2n idiv2 en cml_div2
Cw_d1p d1p 0 4f
Cw_d1n d1n 0 4f
Cw_d2p d2p 0 4f
Cw_d2n d2n 0 4f

.control
save v(outp) v(outn) v(d1p) v(d1n) v(xbuf.gate_p) v(xbuf.gate_n) v(xdiv1.bias_p) v(xdiv1.bias_n)
set failed = 0

* OPERATING POINT
* Every transient is checked at t = 0 against it, because a later run in one ngspice process can
* start from a false one.
op
let ref_0 = v(xbuf.gate_p)
let ref_1 = v(xbuf.gate_n)
let ref_2 = v(xdiv1.bias_p)
let ref_3 = v(xdiv1.bias_n)
set ref0 = "$&ref_0"
set ref1 = "$&ref_1"
set ref2 = "$&ref_2"
set ref3 = "$&ref_3"

* REAL INPUT AND SEARCH
* The first run at each end takes the real swing. Then a bisection on the tank swing between 30 mV
* and 1 V finds the smallest at which stage 1 divides: two windows of three output periods at
* exactly half the input frequency and more than 0.1 V out. Amplitudes are read at the stage's input.
foreach fin_hz 8.5e9 11.5e9
  if $fin_hz < 1e10
    set end = low
  else
    set end = high
  end
  alterparam fin = $fin_hz
  set lo = 0.03
  set hi = 1.0
  set sens = -1
  set real = -1
  set tries = 0
  set end_ok = 1
  repeat 8
    if $tries = 0
      set amp = 0.3
    end
    if $tries = 1
      set amp = $hi
    end
    if $tries > 1
      let geo = sqrt($lo * $hi)
      set amp = "$&geo"
    end
    alterparam tank_vpk = $amp
    reset
    tran 1p 8n 0 2p
    let start_error = max(abs(v(xbuf.gate_p)[0] - $ref0), abs(v(xbuf.gate_n)[0] - $ref1))
    let start_error = max(start_error, abs(v(xdiv1.bias_p)[0] - $ref2))
    let start_error = max(start_error, abs(v(xdiv1.bias_n)[0] - $ref3))
    if start_error > 1m
      echo "error: run at the $end end started $&start_error V off its operating point"
      set failed = 1
      set end_ok = 0
    end
    let vout = v(d1p) - v(d1n)
    let vin = v(outp) - v(outn)
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let out_pk = -1
    let in_pk = -1
    meas tran t1 when vout=0 rise=1 td=3n
    meas tran t2 when vout=0 rise=4 td=3n
    meas tran t3 when vout=0 rise=7 td=3n
    meas tran out_pk max vout from=3n to=8n
    meas tran in_pk max vin from=3n to=8n
    let period_1 = (t2 - t1) * $fin_hz / 6
    let period_2 = (t3 - t2) * $fin_hz / 6
    let pass = (t1 gt 0) and (t2 gt t1) and (t3 gt t2) and (abs(period_1 - 1) lt 2m) and (abs(period_2 - 1) lt 2m) and (out_pk gt 0.1)
    if $tries = 0
      set real = "$&in_pk"
    else
      if pass > 0
        set hi = $amp
        set sens = "$&in_pk"
      else
        if $tries = 1
          echo "error: stage 1 does not divide with a 1 V tank swing at the $end end"
          set failed = 1
        end
        set lo = $amp
      end
    end
    let tries = $tries + 1
    set tries = "$&tries"
  end
  if $end_ok = 1 and $sens > 0
    let margin = $real / $sens
    echo "stage1_margin_$end = $&margin"
    echo "stage1_input_v_$end = $real"
    echo "stage1_sensitivity_v_$end = $sens"
  end
end
if $failed = 1
  echo "error: stage1_margin failed a check, see above"
end
.endc
.end
