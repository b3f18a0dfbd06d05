tuning curves over band code and vtune
.include $ROOT/circuit/oditankvco.spice
.option method=gear reltol=1e-4
* Tank noise current, 4kT/Rp in 10 ps steps for 300 ohm differential, the band 0 end of the tank
* resistance that the loopgain bench reads (about 170 ohm on band 7 gives a larger current).
.param inoise=1.66u
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Ven en_src 0 {vdd}
Ren en_src en 1k
* vtune steps through 0.2, 0.6 and 1.0 V in one run; each level is read after the varactor gates settle.
Vtune vtune_src 0 pwl(0 0.2 20n 0.2 21n 0.6 33n 0.6 34n 1.0)
Rtune vtune_src vtune 1k
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0
Vtm tm_en 0 0
* FRONT END AND LOADS
.include $ROOT/benches/front_loads.inc
Inoise tkp tkn dc 0 trrandom(2 10p 0 {inoise} 0)
.tran 1p 46n 0 3p
.control
let vsup = @vdd[dc]
set codes = ( 0 1 2 3 4 5 6 7 )
foreach code $codes
  let bits = $code
  let b2v = floor(bits/4)*vsup
  let b1v = floor((bits - floor(bits/4)*4)/2)*vsup
  let b0v = (bits - floor(bits/2)*2)*vsup
  alter vb2 dc = b2v
  alter vb1 dc = b1v
  alter vb0 dc = b0v
  run
  let vd = v(tkp) - v(tkn)
  meas tran t02a when vd=0 rise=1 td=16n
  meas tran t02b when vd=0 rise=31 td=16n
  meas tran s02 max vd from=16n to=20n
  meas tran t06a when vd=0 rise=1 td=29n
  meas tran t06b when vd=0 rise=31 td=29n
  meas tran s06 max vd from=29n to=33n
  meas tran t10a when vd=0 rise=1 td=42n
  meas tran t10b when vd=0 rise=31 td=42n
  meas tran s10 max vd from=42n to=46n
  let f02 = 30/(t02b - t02a)/1e9
  let f06 = 30/(t06b - t06a)/1e9
  let f10 = 30/(t10b - t10a)/1e9
  echo "tunepoint $code 0.2 $&f02 $&s02"
  echo "tunepoint $code 0.6 $&f06 $&s06"
  echo "tunepoint $code 1.0 $&f10 $&s10"
  destroy all
end
.endc
.end
