transistor frequency points of one band code for the model fit
.include $ROOT/circuit/oditankvco.spice
* Trapezoidal steps with trtol 20: at tt, band 4, vtune 0.6 V the frequency reads 4.4 MHz under a
* run at reltol 1e-5 and 0.5 ps steps, as close as gear at trtol 7 (4.7 MHz), in 26% less CPU.
.option method=trap trtol=20
* Tank noise current, as in the tuning bench.
.param inoise=1.66u

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Ven en_src 0 {vdd}
Ren en_src en 1k
Vb2 band2 0 {bit2*vdd}
Vb1 band1 0 {bit1*vdd}
Vb0 band0 0 {bit0*vdd}
Vtm tm_en 0 0

* VTUNE LEVELS
* The levels and their times are written per job.
Vtune vtune_src 0 pwl($PWL)
Rtune vtune_src vtune 1k

* FRONT END AND LOADS
.include $ROOT/benches/front_loads.inc
Inoise tkp tkn dc 0 trrandom(2 10p 0 {inoise} 0)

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
tran 1p $STOP 0 1p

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
$READS
.endc
.end
