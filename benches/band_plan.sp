band codes against one another: small-signal resonance of the disabled core at every code
.include $ROOT/circuit/oditankvco.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 1k
Ven en 0 0
Vtm tm_en 0 0
Vhi hi 0 {vdd}

* ONE DISABLED FRONT END A CODE
* Eight copies share one operating point, so no code starts from another code's state. The
* disabled pair adds no negative conductance, and each copy's susceptance crosses zero at the
* tank's own resonance with its band caps, varactors and loads.
Ibias0 vdd ibias0 50u
X0 vdd 0 ibias0 en vtune 0 0 0 outp0 outn0 det_out0 det_ref0
+ idiv1_0 idiv2_0 idiv3_0 idiv4_0 icnv0 tkp0 tkn0 oditankvco_front
Xdiv0 vdd 0 outp0 outn0 d1p0 d1n0 idiv1_0 tm_en cml_div2_first
Cpll_p0 outp0 0 20f
Cpll_n0 outn0 0 20f
Cdet_out0 det_out0 0 1p
Cdet_ref0 det_ref0 0 1p
Rdiv2_0 idiv2_0 0 30k
Rdiv3_0 idiv3_0 0 30k
Rdiv4_0 idiv4_0 0 30k
Rcnv0 icnv0 0 30k
Iprobe0 tkn0 tkp0 dc 0 ac 1

Ibias1 vdd ibias1 50u
X1 vdd 0 ibias1 en vtune 0 0 hi outp1 outn1 det_out1 det_ref1
+ idiv1_1 idiv2_1 idiv3_1 idiv4_1 icnv1 tkp1 tkn1 oditankvco_front
Xdiv1 vdd 0 outp1 outn1 d1p1 d1n1 idiv1_1 tm_en cml_div2_first
Cpll_p1 outp1 0 20f
Cpll_n1 outn1 0 20f
Cdet_out1 det_out1 0 1p
Cdet_ref1 det_ref1 0 1p
Rdiv2_1 idiv2_1 0 30k
Rdiv3_1 idiv3_1 0 30k
Rdiv4_1 idiv4_1 0 30k
Rcnv1 icnv1 0 30k
Iprobe1 tkn1 tkp1 dc 0 ac 1

Ibias2 vdd ibias2 50u
X2 vdd 0 ibias2 en vtune 0 hi 0 outp2 outn2 det_out2 det_ref2
+ idiv1_2 idiv2_2 idiv3_2 idiv4_2 icnv2 tkp2 tkn2 oditankvco_front
Xdiv2 vdd 0 outp2 outn2 d1p2 d1n2 idiv1_2 tm_en cml_div2_first
Cpll_p2 outp2 0 20f
Cpll_n2 outn2 0 20f
Cdet_out2 det_out2 0 1p
Cdet_ref2 det_ref2 0 1p
Rdiv2_2 idiv2_2 0 30k
Rdiv3_2 idiv3_2 0 30k
Rdiv4_2 idiv4_2 0 30k
Rcnv2 icnv2 0 30k
Iprobe2 tkn2 tkp2 dc 0 ac 1

Ibias3 vdd ibias3 50u
X3 vdd 0 ibias3 en vtune 0 hi hi outp3 outn3 det_out3 det_ref3
+ idiv1_3 idiv2_3 idiv3_3 idiv4_3 icnv3 tkp3 tkn3 oditankvco_front
Xdiv3 vdd 0 outp3 outn3 d1p3 d1n3 idiv1_3 tm_en cml_div2_first
Cpll_p3 outp3 0 20f
Cpll_n3 outn3 0 20f
Cdet_out3 det_out3 0 1p
Cdet_ref3 det_ref3 0 1p
Rdiv2_3 idiv2_3 0 30k
Rdiv3_3 idiv3_3 0 30k
Rdiv4_3 idiv4_3 0 30k
Rcnv3 icnv3 0 30k
Iprobe3 tkn3 tkp3 dc 0 ac 1

Ibias4 vdd ibias4 50u
X4 vdd 0 ibias4 en vtune hi 0 0 outp4 outn4 det_out4 det_ref4
+ idiv1_4 idiv2_4 idiv3_4 idiv4_4 icnv4 tkp4 tkn4 oditankvco_front
Xdiv4 vdd 0 outp4 outn4 d1p4 d1n4 idiv1_4 tm_en cml_div2_first
Cpll_p4 outp4 0 20f
Cpll_n4 outn4 0 20f
Cdet_out4 det_out4 0 1p
Cdet_ref4 det_ref4 0 1p
Rdiv2_4 idiv2_4 0 30k
Rdiv3_4 idiv3_4 0 30k
Rdiv4_4 idiv4_4 0 30k
Rcnv4 icnv4 0 30k
Iprobe4 tkn4 tkp4 dc 0 ac 1

Ibias5 vdd ibias5 50u
X5 vdd 0 ibias5 en vtune hi 0 hi outp5 outn5 det_out5 det_ref5
+ idiv1_5 idiv2_5 idiv3_5 idiv4_5 icnv5 tkp5 tkn5 oditankvco_front
Xdiv5 vdd 0 outp5 outn5 d1p5 d1n5 idiv1_5 tm_en cml_div2_first
Cpll_p5 outp5 0 20f
Cpll_n5 outn5 0 20f
Cdet_out5 det_out5 0 1p
Cdet_ref5 det_ref5 0 1p
Rdiv2_5 idiv2_5 0 30k
Rdiv3_5 idiv3_5 0 30k
Rdiv4_5 idiv4_5 0 30k
Rcnv5 icnv5 0 30k
Iprobe5 tkn5 tkp5 dc 0 ac 1

Ibias6 vdd ibias6 50u
X6 vdd 0 ibias6 en vtune hi hi 0 outp6 outn6 det_out6 det_ref6
+ idiv1_6 idiv2_6 idiv3_6 idiv4_6 icnv6 tkp6 tkn6 oditankvco_front
Xdiv6 vdd 0 outp6 outn6 d1p6 d1n6 idiv1_6 tm_en cml_div2_first
Cpll_p6 outp6 0 20f
Cpll_n6 outn6 0 20f
Cdet_out6 det_out6 0 1p
Cdet_ref6 det_ref6 0 1p
Rdiv2_6 idiv2_6 0 30k
Rdiv3_6 idiv3_6 0 30k
Rdiv4_6 idiv4_6 0 30k
Rcnv6 icnv6 0 30k
Iprobe6 tkn6 tkp6 dc 0 ac 1

Ibias7 vdd ibias7 50u
X7 vdd 0 ibias7 en vtune hi hi hi outp7 outn7 det_out7 det_ref7
+ idiv1_7 idiv2_7 idiv3_7 idiv4_7 icnv7 tkp7 tkn7 oditankvco_front
Xdiv7 vdd 0 outp7 outn7 d1p7 d1n7 idiv1_7 tm_en cml_div2_first
Cpll_p7 outp7 0 20f
Cpll_n7 outn7 0 20f
Cdet_out7 det_out7 0 1p
Cdet_ref7 det_ref7 0 1p
Rdiv2_7 idiv2_7 0 30k
Rdiv3_7 idiv3_7 0 30k
Rdiv4_7 idiv4_7 0 30k
Rcnv7 icnv7 0 30k
Iprobe7 tkn7 tkp7 dc 0 ac 1

.control
set num_threads=1
ac lin 2001 7g 13g
let b0 = imag(1 / (v(tkp0) - v(tkn0)))
meas ac f0 when b0=0 cross=1
let b1 = imag(1 / (v(tkp1) - v(tkn1)))
meas ac f1 when b1=0 cross=1
let b2 = imag(1 / (v(tkp2) - v(tkn2)))
meas ac f2 when b2=0 cross=1
let b3 = imag(1 / (v(tkp3) - v(tkn3)))
meas ac f3 when b3=0 cross=1
let b4 = imag(1 / (v(tkp4) - v(tkn4)))
meas ac f4 when b4=0 cross=1
let b5 = imag(1 / (v(tkp5) - v(tkn5)))
meas ac f5 when b5=0 cross=1
let b6 = imag(1 / (v(tkp6) - v(tkn6)))
meas ac f6 when b6=0 cross=1
let b7 = imag(1 / (v(tkp7) - v(tkn7)))
meas ac f7 when b7=0 cross=1
* Each code's step below the one before it; a code that repeats or reverses another gives a
* small or negative step.
let steps = vector(7)
let steps[0] = (f0 - f1) / 1e6
let steps[1] = (f1 - f2) / 1e6
let steps[2] = (f2 - f3) / 1e6
let steps[3] = (f3 - f4) / 1e6
let steps[4] = (f4 - f5) / 1e6
let steps[5] = (f5 - f6) / 1e6
let steps[6] = (f6 - f7) / 1e6
let band_step_min_mhz = vecmin(steps)
let band_step_max_mhz = vecmax(steps)
echo "band_step_min_mhz = $&band_step_min_mhz"
echo "band_step_max_mhz = $&band_step_max_mhz"
.endc
.end
