supply current of each block at the operating point, band 4 at vtune 0.6 V with the test mode on
.include $ROOT/circuit/oditankvco.spice

* SUPPLY AND CONTROLS
* Each block has its own supply branch, so its current can be read.
Vdd vdd 0 {vdd}
Vs_bias vdd vdd_bias 0
Vs_core vdd vdd_core 0
Vs_buf vdd vdd_buf 0
Vs_det vdd vdd_det 0
Vs_pre vdd vdd_pre 0
Ibias vdd_bias ibias 50u
Ven en 0 {vdd}
Vtune vtune 0 0.6
Vb2 band2 0 {vdd}
Vb1 band1 0 0
Vb0 band0 0 0
Vtm tm_en 0 {vdd}

* BLOCKS
* Blocks as in the assembly, with the first divider and the converter inside the prescaler.
Xbias vdd_bias 0 ibias iref_core ibuf idiv1 idiv2 idiv3 idiv4 icnv idet vgvar vglow bias
Xcore vdd_core 0 tkp tkn ct vtune band2 band1 band0 en iref_core vgvar vglow vco_core
Xcoil tkp tkn ct coil
Xbuf vdd_buf 0 tkp tkn outp outn ibuf cml_buffer
Xdet vdd_det 0 tkp tkn det_out det_ref idet peak_detector
Xpre vdd_pre 0 en outp outn tm_en pclk idiv1 idiv2 idiv3 idiv4 icnv oditankvco_prescaler

* THE ASSEMBLY ITSELF, ON A SUPPLY OF ITS OWN
* The split above wires the blocks again by hand; the assembly's own power must agree with
* its total, or the split no longer follows the assembly.
Vdd_macro vdd_macro 0 {vdd}
Ibias_macro vdd_macro ibias_macro 50u
Xmacro vdd_macro 0 ibias_macro en vtune band2 band1 band0 outp_macro outn_macro tm_en pclk_macro
+ det_out_macro det_ref_macro oditankvco

.control
op
let scale = 1000 * @vdd[dc]
let bias_mw = scale * i(vs_bias)
let core_mw = scale * i(vs_core)
let buffer_mw = scale * i(vs_buf)
let detector_mw = scale * i(vs_det)
let prescaler_mw = scale * i(vs_pre)
let total_mw = -scale * i(vdd)
let assembly_mw = -scale * i(vdd_macro)
let split_err_pct = 100 * abs(total_mw - assembly_mw) / assembly_mw
echo "bias_mw = $&bias_mw"
echo "core_mw = $&core_mw"
echo "buffer_mw = $&buffer_mw"
echo "detector_mw = $&detector_mw"
echo "prescaler_mw = $&prescaler_mw"
echo "total_mw = $&total_mw"
echo "assembly_mw = $&assembly_mw"
echo "split_err_pct = $&split_err_pct"
if split_err_pct > 0.1
  echo "error: the blocks' total is $&split_err_pct % off the assembly's power"
  quit 1
end
.endc
.end
