tuning curve of one band code
.include $ROOT/circuit/oditankvco.spice
* Trapezoidal steps with trtol 20 and steps of at most 0.7 ps: the frequencies read within
* 1.7 MHz of the same deck at 0.25 ps steps (tt code 4, slow codes 0 and 3). Trapezoidal at
* trtol 20 read as close to a reltol 1e-5 run as gear at trtol 7, in 26% less CPU.
.option method=trap trtol=20

* SUPPLY AND CONTROLS
* bit2, bit1 and bit0 are set per job, so every code starts from its own operating point.
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Ven en_src 0 {vdd}
Ren en_src en 1k
Vb2 band2 0 {bit2*vdd}
Vb1 band1 0 {bit1*vdd}
Vb0 band0 0 {bit0*vdd}
Vtm tm_en 0 0

* VTUNE LEVELS
* 1.0 V first and 0.6 V last: the varactor gates recover from start-up and from each step over
* several nanoseconds. Each level ends 2 ns after its read starts: 1.0 V at 7 ns, 0.2 V after
* 8.5 ns at 16 ns, and 0.6 V, where the gain is highest, after 11.5 ns at 28 ns. Read 6.5 ns after
* its step, 0.2 V moved by up to 1.1 MHz between its two windows at slow, and read 7.5 ns after
* its step, 0.6 V moved by 0.9 MHz at tt once both slices sat on one level.
Vtune vtune_src 0 pwl(0 1.0 7n 1.0 7.5n 0.2 16n 0.2 16.5n 0.6)
Rtune vtune_src vtune 1k

* FRONT END AND LOADS
.include $ROOT/benches/front_loads.inc
* Start-up kick: 1 fC across the tank at t = 0 (100 uA for 20 ps), from which the balanced
* operating point grows as it would from noise. A noise source in 10 ps steps put a breakpoint
* every 10 ps and doubled the steps at slow; the figures are read from 5 ns on, long after it.
Ikick tkp tkn pwl(0 0 10p 100u 20p 0)

.control
set num_threads=1

* SLOW NODES AT DC
op
let tgate = v(xfront.xcore.tgate)
let vgf = v(xfront.xcore.vgf)
let vgfl = v(xfront.xcore.vgfl)
let dtail = v(xfront.xcore.dtail)
let ct = v(xfront.ct)
echo "dcpoint tgate $&tgate"
echo "dcpoint vgf $&vgf"
echo "dcpoint vgfl $&vgfl"
echo "dcpoint dtail $&dtail"
echo "dcpoint ct $&ct"

save v(tkp) v(tkn) v(xfront.xcore.tgate) v(xfront.xcore.vgf) v(xfront.xcore.vgfl) v(xfront.xcore.dtail) v(xfront.ct)
tran 0.7p 28n 0 0.7p

* SLOW NODES AT T = 0
let tgate = v(xfront.xcore.tgate)[0]
let vgf = v(xfront.xcore.vgf)[0]
let vgfl = v(xfront.xcore.vgfl)[0]
let dtail = v(xfront.xcore.dtail)[0]
let ct = v(xfront.ct)[0]
echo "startpoint tgate $&tgate"
echo "startpoint vgf $&vgf"
echo "startpoint vgfl $&vgfl"
echo "startpoint dtail $&dtail"
echo "startpoint ct $&ct"

* TWO WINDOWS OF EIGHT PERIODS AT THE END OF EACH LEVEL
let vd = v(tkp) - v(tkn)
set levels = ( 1.0 0.2 0.6 )
let index = 1
foreach level $levels
  let read_from = 0
  if index = 1
    let read_from = 5.0e-9
  end
  if index = 2
    let read_from = 14.0e-9
  end
  if index = 3
    let read_from = 26.0e-9
  end
  meas tran t_a when vd=0 rise=1 td=$&read_from
  meas tran t_b when vd=0 rise=9 td=$&read_from
  meas tran t_c when vd=0 rise=17 td=$&read_from
  meas tran swing_a max vd from=$&t_a to=$&t_b
  meas tran swing_b max vd from=$&t_b to=$&t_c
  let freq_a = 8 / (t_b - t_a) / 1e9
  let freq_b = 8 / (t_c - t_b) / 1e9
  echo "tunepoint $level $&freq_a $&freq_b $&swing_a $&swing_b $&t_c"
  let index = index + 1
end
.endc
.end
