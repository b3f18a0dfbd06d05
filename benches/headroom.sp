tail headroom of the running core on band 7
.include $ROOT/circuit/oditankvco.spice
* Tank noise current, 4kT/Rp in 10 ps steps for the 170 ohm of band 7.
.param inoise=2.2u

* SUPPLY AND CONTROLS
* Band 7 carries the tail slice and has the smallest swing, so its centre tap sits highest.
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 1k
Vb2 band2 0 {vdd}
Vb1 band1 0 {vdd}
Vb0 band0 0 {vdd}
Vtm tm_en 0 0

* FRONT END AND LOADS
.include $ROOT/benches/front_loads.inc
Inoise tkp tkn dc 0 trrandom(2 10p 0 {inoise} 0)

.control
set num_threads=1
save v(tkp) v(tkn) v(xfront.ct) v(xfront.xcore.tgate)
+ @n.xfront.xcore.xmtail.nsg13_lv_pmos[vds] @n.xfront.xcore.xmtail.nsg13_lv_pmos[vdss]
+ @n.xfront.xcore.xmsl.nsg13_lv_pmos[vds] @n.xfront.xcore.xmsl.nsg13_lv_pmos[vdss]
tran 1p 24n 0 1p

* SETTLED CYCLES
* The envelope must hold within 1% over the two windows, and the filtered tail gate within
* 1 mV of its operating point, or no figure is printed.
let vd = v(tkp) - v(tkn)
meas tran swing_a max vd from=16n to=20n
meas tran swing_b max vd from=20n to=24n
let gate_shift = abs(v(xfront.xcore.tgate) - v(xfront.xcore.tgate)[0])
meas tran gate_shift_max max gate_shift from=0 to=24n
let tail_margin = @n.xfront.xcore.xmtail.nsg13_lv_pmos[vds] - @n.xfront.xcore.xmtail.nsg13_lv_pmos[vdss]
let slice_margin = @n.xfront.xcore.xmsl.nsg13_lv_pmos[vds] - @n.xfront.xcore.xmsl.nsg13_lv_pmos[vdss]
meas tran tail_margin_min min tail_margin from=16n to=24n
meas tran slice_margin_min min slice_margin from=16n to=24n
meas tran ct_mean avg v(xfront.ct) from=16n to=24n
let swing_drift = abs(swing_b - swing_a) / swing_b
let tail_headroom_mv = 500 * (tail_margin_min + slice_margin_min - abs(tail_margin_min - slice_margin_min))
let gate_shift_mv = 1000 * gate_shift_max
echo "swing_drift = $&swing_drift"
echo "tail_gate_shift_mv = $&gate_shift_mv"
if swing_drift < 0.01
  if gate_shift_mv < 1
    echo "tail_headroom_mv = $&tail_headroom_mv"
    echo "headroom_swing_vpk = $&swing_b"
    echo "headroom_ct_v = $&ct_mean"
  end
end
.endc
.end
