cml2cmos_duty: pclk duty at 625 MHz from a stage-4 stand-in
Vdd vdd 0 {vdd}

* BIAS AND ENABLE
Iref_duty 0 iref_duty 20u
Vtm_en tm_en_src 0 {vdd}
Rtm_en tm_en_src tm_en 1k

* STAGE 4 STAND-IN
* Full stage-4 levels (vdd and 0.35 V under it) behind the 1.23 kohm latch load, 80 ps edges.
Vst4_p st4_p_src 0 pulse({vdd} {vdd-0.35} 0.2n 80p 80p 0.72n 1.6n)
Vst4_n st4_n_src 0 pulse({vdd-0.35} {vdd} 0.2n 80p 80p 0.72n 1.6n)
Rst4_p st4_p_src st4_p 1.23k
Rst4_n st4_n_src st4_n 1.23k
Vconv vdd_conv 0 {vdd}
Xduty vdd_conv 0 st4_p st4_n pclk iref_duty tm_en cml2cmos
Ccount pclk 0 10f

.option method=gear reltol=1e-4
.save v(pclk) v(vdd)

.control
tran 1p 12n 0 3p
let vmid = 0.5*mean(v(vdd))

* DUTY OVER FOUR PERIODS
let periods = 4
let high_time = 0
let found = 0
let k = 1
while k <= periods
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(pclk)=$&vmid rise=$&k td=4n > /dev/null
  meas tran t_fall when v(pclk)=$&vmid fall=1 td=$&t_rise > /dev/null
  if t_rise > 0 and t_fall > t_rise
    let high_time = high_time + t_fall - t_rise
    let found = found + 1
  end
  let k = k + 1
end
let t_start = -1
let t_end = -1
let rise_end = periods + 1
meas tran t_start when v(pclk)=$&vmid rise=1 td=4n > /dev/null
meas tran t_end when v(pclk)=$&vmid rise=$&rise_end td=4n > /dev/null
if found = periods and t_start > 0 and t_end > t_start and t_end < 12e-9
  let pclk_duty_pct = 100*high_time/(t_end - t_start)
  echo "pclk_duty_pct = $&pclk_duty_pct"
else
  echo "pclk_duty_pct not measured: pclk stopped"
end

.endc
.end
