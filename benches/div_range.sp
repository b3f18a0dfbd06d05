div_range: prescaler ratio at both ends of the input range, buffer to pclk
Vdd vdd 0 {vdd}
Vpre vdd_pre 0 {vdd}

* TANK STAND-IN
.param fin=8.5e9
Vtank_p tank_p 0 sin(0.42 0.2 {fin})
Vtank_n tank_n 0 sin(0.42 -0.2 {fin})
Rtank_p tank_p inp 80
Rtank_n tank_n inn 80

* BIAS AND ENABLE
Iref_buf 0 iref_buf 40u
Iref_d1 0 iref_d1 40u
Iref_d2 0 iref_d2 20u
Iref_d3 0 iref_d3 20u
Iref_d4 0 iref_d4 20u
Iref_conv 0 iref_conv 20u
Vtm_en tm_en_src 0 {vdd}
Rtm_en tm_en_src tm_en 1k

* CHAIN
Xbuf vdd 0 inp inn outp outn iref_buf cml_buffer
Cpin_p outp 0 20f
Cpin_n outn 0 20f
Xd1 vdd_pre 0 outp outn d1p d1n iref_d1 tm_en cml_div2_first
Xd2 vdd_pre 0 d1p d1n d2p d2n iref_d2 tm_en cml_div2
Xd3 vdd_pre 0 d2p d2n d3p d3n iref_d3 tm_en cml_div2
Xd4 vdd_pre 0 d3p d3n d4p d4n iref_d4 tm_en cml_div2
Xconv vdd_pre 0 d4p d4n pclk iref_conv tm_en cml2cmos
Ccount pclk 0 10f

.option method=gear reltol=1e-4
.save v(pclk) v(vdd)

.control
* LOW END
* Seven pclk rises at 531 MHz take 13.2 ns after the first, so the run must reach 18 ns.
set fin_hz = 8.5e9
alterparam fin = $fin_hz
reset
tran 1p 18n 0 3p
let periods = 6
let rise_last = periods + 1
let vmid = 0.5*mean(v(vdd))
let t_first = -1
let t_last = -1
meas tran t_first when v(pclk)=$&vmid rise=1 td=4n > /dev/null
meas tran t_last when v(pclk)=$&vmid rise=$&rise_last td=4n > /dev/null
if t_first > 0 and t_last > t_first
  let div_ratio_low = $fin_hz*(t_last - t_first)/periods
  echo "div_ratio_low = $&div_ratio_low"
else
  echo "div_ratio_low not measured: pclk stopped at 8.5 GHz"
end

* HIGH END
set fin_hz = 11.5e9
alterparam fin = $fin_hz
reset
tran 1p 14.5n 0 3p
let periods = 6
let rise_last = periods + 1
let vmid = 0.5*mean(v(vdd))
let t_first = -1
let t_last = -1
meas tran t_first when v(pclk)=$&vmid rise=1 td=4n > /dev/null
meas tran t_last when v(pclk)=$&vmid rise=$&rise_last td=4n > /dev/null
if t_first > 0 and t_last > t_first
  let div_ratio_high = $fin_hz*(t_last - t_first)/periods
  echo "div_ratio_high = $&div_ratio_high"
else
  echo "div_ratio_high not measured: pclk stopped at 11.5 GHz"
end
.endc
.end
