* oditankvco assembly with estimated wire loads
.include $ROOT/circuit/coil.spice

.subckt oditankvco vdd vss ibias en vtune band2 band1 band0 outp outn tm_en pclk det_out det_ref
Xfront vdd vss ibias en vtune band2 band1 band0 outp outn det_out det_ref
+ idiv1 idiv2 idiv3 idiv4 icnv tkp tkn oditankvco_front
Xprescaler vdd vss en outp outn tm_en pclk idiv1 idiv2 idiv3 idiv4 icnv oditankvco_prescaler
.ends

* Four dividers and the converter, loaded with their wires.
* They run only while both en and tm_en are high, because an unclocked divider free-runs and a
* disabled core would otherwise be counted.
.subckt oditankvco_prescaler vdd vss en outp outn tm_en pclk idiv1 idiv2 idiv3 idiv4 icnv
Xgate vdd vss en tm_en run run_gate
Xdiv1 vdd vss outp outn d1p d1n idiv1 run cml_div2_first
Xdiv2 vdd vss d1p d1n d2p d2n idiv2 run cml_div2
Xdiv3 vdd vss d2p d2n d3p d3n idiv3 run cml_div2
Xdiv4 vdd vss d3p d3n d4p d4n idiv4 run cml_div2
Xcnv vdd vss d4p d4n pclk icnv run cml2cmos

* WIRE LOADS
Cw_d1p d1p vss 4f
Cw_d1n d1n vss 4f
Cw_d2p d2p vss 4f
Cw_d2n d2n vss 4f
Cw_d3p d3p vss 4f
Cw_d3n d3n vss 4f
Cw_d4p d4p vss 4f
Cw_d4n d4n vss 4f
Cw_pclk pclk vss 10f
Cw_idiv1 idiv1 vss 30f
Cw_idiv2 idiv2 vss 30f
Cw_idiv3 idiv3 vss 30f
Cw_idiv4 idiv4 vss 30f
Cw_icnv icnv vss 30f
Cw_tm_en tm_en vss 20f
Cw_en en vss 20f
Cw_run run vss 40f
.ends


* Bias, core, coil, buffer and detector, shared with the tuning bench so that both see the same tank loads.
.subckt oditankvco_front vdd vss ibias en vtune band2 band1 band0 outp outn det_out det_ref
+ idiv1 idiv2 idiv3 idiv4 icnv tkp tkn
Xbias vdd vss ibias iref_core ibuf idiv1 idiv2 idiv3 idiv4 icnv idet vgvar vglow bias
Xcore vdd vss tkp tkn ct vtune band2 band1 band0 en iref_core vgvar vglow vco_core
Xcoil tkp tkn ct coil
Xbuf vdd vss tkp tkn outp outn ibuf cml_buffer
Xdet vdd vss tkp tkn det_out det_ref idet peak_detector

* WIRE LOADS
* Tank wires run from the core edge to the buffer and the detector, about 60 um each.
Cw_tkp tkp vss 6f
Cw_tkn tkn vss 6f
Cw_ct ct vss 10f
Cw_outp outp vss 8f
Cw_outn outn vss 8f
Cw_det_out det_out vss 10f
Cw_det_ref det_ref vss 10f
* Bias lines are long but slow, so only their capacitance is kept.
Cw_iref iref_core vss 30f
Cw_ibuf ibuf vss 30f
Cw_idet idet vss 30f
Cw_vgvar vgvar vss 30f
Cw_vglow vglow vss 30f
Cw_vtune vtune vss 20f
Cw_en en vss 20f
.ends
