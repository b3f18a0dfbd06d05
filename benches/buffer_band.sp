buffer_band: CML buffer tank load, gain, bandwidth and swing into stage 1, its wires and the pin load
Vdd vdd 0 {vdd}
Vpre vdd_pre 0 {vdd}

* TANK STAND-IN
Vtank_p tank_p 0 dc 0.42 ac 0.5 sin(0.42 0.2 10G)
Vtank_n tank_n 0 dc 0.42 ac 0.5 180 sin(0.42 -0.2 10G)
Rtank_p tank_p inp 80
Rtank_n tank_n inn 80

* BIAS AND ENABLE
Iref_buf 0 iref_buf 40u
Iref_d1 0 iref_d1 40u
Iref_d2 0 iref_d2 20u
Vtm_en tm_en_src 0 {vdd}
Rtm_en tm_en_src tm_en 1k

* BUFFER AND LOADS
Xbuf vdd 0 inp inn outp outn iref_buf cml_buffer
Cpin_p outp 0 20f
Cpin_n outn 0 20f
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Xd1 vdd_pre 0 outp outn d1p d1n iref_d1 tm_en cml_div2_first
Xd2 vdd_pre 0 d1p d1n d2p d2n iref_d2 tm_en cml_div2

.option method=gear reltol=1e-4

.control
* SMALL SIGNAL
ac dec 50 100meg 100g
let gain = abs(v(outp)-v(outn))
let yin = (v(tank_p)-v(inp))/(80*v(inp))
let cin = imag(yin)/(2*pi*frequency)
let gain_ref = -1
let gain_10g = -1
let cin_10g = -1
let f_3db = -1
meas ac gain_ref find gain at=2e9 > /dev/null
meas ac gain_10g find gain at=10e9 > /dev/null
meas ac cin_10g find cin at=10e9 > /dev/null
let gain_3db = gain_ref/sqrt(2)
meas ac f_3db when gain=$&gain_3db fall=1 from=2e9 > /dev/null
if f_3db > 0
  let buffer_bw_ghz = f_3db/1e9
  echo "buffer_bw_ghz = $&buffer_bw_ghz"
else
  echo "buffer_bw_ghz not measured: no -3 dB point"
end
if gain_10g > 0
  let buffer_gain_10g_db = 20*log10(gain_10g)
  echo "buffer_gain_10g_db = $&buffer_gain_10g_db"
  let buffer_cin_ff = cin_10g*1e15
  echo "buffer_cin_ff = $&buffer_cin_ff"
end

* SWING AT 10 GHZ
tran 0.5p 3n 2n 1p
let v_high = -1
let v_low = -1
meas tran v_high max v(outp) from=2n to=3n > /dev/null
meas tran v_low min v(outp) from=2n to=3n > /dev/null
if v_high > 0 and v_low > 0
  let buffer_swing_vpp = v_high - v_low
  echo "buffer_swing_vpp = $&buffer_swing_vpp"
else
  echo "buffer_swing_vpp not measured"
end
.endc
.end
