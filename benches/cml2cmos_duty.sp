cml2cmos_duty: pclk duty at 625 MHz from a stage-4 stand-in, and prescaler current with tm_en low
Vdd vdd 0 {vdd}
Vpre vdd_pre 0 {vdd}

* TANK STAND-IN
Vtank_p tank_p 0 sin(0.42 0.2 10G)
Vtank_n tank_n 0 sin(0.42 -0.2 10G)
Rtank_p tank_p inp 80
Rtank_n tank_n inn 80

* BIAS AND ENABLE
* tm_en falls at 14 ns. The clock-gate bias of stage 1 takes several ns to discharge, so the idle
* current is read 10 ns later. The bias currents come from node 0, so Vpre carries only the four
* dividers and the converter of the chain.
Iref_buf 0 iref_buf 40u
Iref_d1 0 iref_d1 40u
Iref_d2 0 iref_d2 20u
Iref_d3 0 iref_d3 20u
Iref_d4 0 iref_d4 20u
Iref_conv 0 iref_conv 20u
Vtm_en tm_en_src 0 pulse({vdd} 0 14n 50p 50p 1 2)
Rtm_en tm_en_src tm_en 1k

* STAGE 4 STAND-IN
* Full stage-4 levels (vdd and 0.35 V under it) behind the 1.23 kohm latch load, 80 ps edges.
Vst4_p st4_p_src 0 pulse({vdd} {vdd-0.35} 0.2n 80p 80p 0.72n 1.6n)
Vst4_n st4_n_src 0 pulse({vdd-0.35} {vdd} 0.2n 80p 80p 0.72n 1.6n)
Rst4_p st4_p_src st4_p 1.23k
Rst4_n st4_n_src st4_n 1.23k
Vconv vdd_conv 0 {vdd}
Xduty vdd_conv 0 st4_p st4_n pclk iref_duty tm_en cml2cmos
Iref_duty 0 iref_duty 20u
Ccount pclk 0 10f

* CHAIN FOR THE IDLE CURRENT
Xbuf vdd 0 inp inn outp outn iref_buf cml_buffer
Cpin_p outp 0 20f
Cpin_n outn 0 20f
Xd1 vdd_pre 0 outp outn d1p d1n iref_d1 tm_en cml_div2_first
Xd2 vdd_pre 0 d1p d1n d2p d2n iref_d2 tm_en cml_div2
Xd3 vdd_pre 0 d2p d2n d3p d3n iref_d3 tm_en cml_div2
Xd4 vdd_pre 0 d3p d3n d4p d4n iref_d4 tm_en cml_div2
Xconv vdd_pre 0 d4p d4n pclk_chain iref_conv tm_en cml2cmos
Cchain pclk_chain 0 10f

.option method=gear reltol=1e-4
.save v(pclk) v(vdd) i(vpre)

.control
tran 1p 26n 0 3p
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
if found = periods and t_start > 0 and t_end > t_start and t_end < 14e-9
  let pclk_duty_pct = 100*high_time/(t_end - t_start)
  echo "pclk_duty_pct = $&pclk_duty_pct"
else
  echo "pclk_duty_pct not measured: pclk stopped before tm_en fell"
end

* IDLE CURRENT
let i_off = 1
meas tran i_off avg i(vpre) from=24n to=26n > /dev/null
if i_off < 1
  let prescaler_off_ua = -i_off*1e6
  echo "prescaler_off_ua = $&prescaler_off_ua"
end
.endc
.end
