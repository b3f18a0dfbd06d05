tuning gain of one band code, one vtune level a job
.include $ROOT/circuit/oditankvco.spice
.param inoise=1.66u

* SUPPLY AND CONTROLS
* bit2, bit1, bit0 and level are set per job, and the script fills in the settling time and slow nodes.
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Ven_src en_src 0 {vdd}
Ren en_src en 1k
Vb2 band2 0 {bit2*vdd}
Vb1 band1 0 {bit1*vdd}
Vb0 band0 0 {bit0*vdd}
Vtm tm_en 0 0
Vtune vtune_src 0 {level}
Rtune vtune_src vtune 1k

* FRONT END AND LOADS
.include $ROOT/benches/front_loads.inc
Inoise tkp tkn dc 0 trrandom(2 10p 0 {inoise} 0)

.control
set num_threads=1

* SLOW NODES AT DC
op
SLOW_NODES_DC

save v(tkp) v(tkn) SLOW_NODES_SAVE
tran 1p SETTLE_S 0 1p

* SLOW NODES AT T = 0 AND AT THE END
SLOW_NODES_START

* TWO WINDOWS OF EIGHT PERIODS AT THE END
let vd = v(tkp) - v(tkn)
let read_from = SETTLE_S - 2.0e-9
meas tran t_a when vd=0 rise=1 td=$&read_from
meas tran t_b when vd=0 rise=9 td=$&read_from
meas tran t_c when vd=0 rise=17 td=$&read_from
meas tran swing_a max vd from=$&t_a to=$&t_b
meas tran swing_b max vd from=$&t_b to=$&t_c
let freq_a = 8 / (t_b - t_a) / 1e9
let freq_b = 8 / (t_c - t_b) / 1e9
echo "tunepoint $&freq_a $&freq_b $&swing_a $&swing_b $&t_c"
.endc
.end
