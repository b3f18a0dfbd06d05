start-up of the core from en rising, band 4 at vtune 0.6 V, for the datasheet plot
.include $ROOT/circuit/oditankvco.spice
* Tank noise current, 4kT/Rp in 10 ps steps for 300 ohm differential, as in the tuning bench.
* The tank starts from this noise alone, so the start-up delay is the circuit's own.
.param inoise=1.66u

* SUPPLY AND CONTROLS
* en rises at 1 ns through its 1 kohm source, after the operating point with the core disabled.
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_src en 1k
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 1k
Vb2 band2 0 {vdd}
Vb1 band1 0 0
Vb0 band0 0 0
Vtm tm_en 0 0

* FRONT END AND LOADS
.include $ROOT/benches/front_loads.inc
Inoise tkp tkn dc 0 trrandom(2 10p 0 {inoise} 0)

.control
set num_threads=1
save v(tkp) v(tkn) v(xfront.ct) v(en)
tran 1p 12n 0 2p

* FIGURES
let vd = v(tkp) - v(tkn)
let half = @vdd[dc] / 2
meas tran swing_final max vd from=10n to=12n
let threshold = 0.9 * swing_final
meas tran t_en when v(en)=$&half rise=1
meas tran t_90 when vd=threshold rise=1 td=1n
let startup_ns = (t_90 - t_en) * 1e9
echo "startup_ns = $&startup_ns"
echo "swing_vpk = $&swing_final"

* WAVEFORMS FOR doc/plots.py
let ct = v(xfront.ct)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vd ct en
.endc
.end
