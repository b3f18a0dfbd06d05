band codes against one another: small-signal resonance of the disabled core at every code
.include $ROOT/circuit/oditankvco.spice

* ONE DISABLED FRONT END A CODE
* Eight copies share one operating point, so no code starts from another code's state. The
* disabled pair adds no negative conductance, and each copy's susceptance crosses zero at the
* tank's own resonance with its band caps, varactors and loads.
.subckt front_copy vdd ibias en vtune band2 band1 band0 tm_en tkp tkn
.include $ROOT/benches/front_loads.inc
.ends

Vdd vdd 0 {vdd}
Vtune vtune_src 0 0.6
Rtune vtune_src vtune 1k
Ven en 0 0
Vtm tm_en 0 0
Vhi hi 0 {vdd}

*  code  bias                   copy: band2 band1 band0                  probe
Ibias0 vdd ibias0 50u
Xc0 vdd ibias0 en vtune 0  0  0  tm_en tkp0 tkn0 front_copy
Iprobe0 tkn0 tkp0 dc 0 ac 1
Ibias1 vdd ibias1 50u
Xc1 vdd ibias1 en vtune 0  0  hi tm_en tkp1 tkn1 front_copy
Iprobe1 tkn1 tkp1 dc 0 ac 1
Ibias2 vdd ibias2 50u
Xc2 vdd ibias2 en vtune 0  hi 0  tm_en tkp2 tkn2 front_copy
Iprobe2 tkn2 tkp2 dc 0 ac 1
Ibias3 vdd ibias3 50u
Xc3 vdd ibias3 en vtune 0  hi hi tm_en tkp3 tkn3 front_copy
Iprobe3 tkn3 tkp3 dc 0 ac 1
Ibias4 vdd ibias4 50u
Xc4 vdd ibias4 en vtune hi 0  0  tm_en tkp4 tkn4 front_copy
Iprobe4 tkn4 tkp4 dc 0 ac 1
Ibias5 vdd ibias5 50u
Xc5 vdd ibias5 en vtune hi 0  hi tm_en tkp5 tkn5 front_copy
Iprobe5 tkn5 tkp5 dc 0 ac 1
Ibias6 vdd ibias6 50u
Xc6 vdd ibias6 en vtune hi hi 0  tm_en tkp6 tkn6 front_copy
Iprobe6 tkn6 tkp6 dc 0 ac 1
Ibias7 vdd ibias7 50u
Xc7 vdd ibias7 en vtune hi hi hi tm_en tkp7 tkn7 front_copy
Iprobe7 tkn7 tkp7 dc 0 ac 1

.control
set num_threads=1
ac lin 2001 7g 13g
* Resonance of each code, where the susceptance of its tank crosses zero.
let steps = vector(7)
foreach code 0 1 2 3 4 5 6 7
  let b = imag(1 / (v(tkp$code) - v(tkn$code)))
  meas ac f$code when b=0 cross=1
end
* Each code's step below the one before it; a code that repeats or reverses another gives a
* small or negative step.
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
