prescaler_off: prescaler supply current and activity with en or tm_en low, and its wake-up
.include $ROOT/circuit/oditankvco.spice
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
* The prescaler half has its own supply, so Vpre carries the four dividers, the converter and the
* enable gate, and the bias branches stay on vdd as in the macro.
Vdd vdd 0 {vdd}
Vpre vdd_pre 0 {vdd}
Ibias vdd ibias 50u
Xbias vdd 0 ibias iref_core ibuf idiv1 idiv2 idiv3 idiv4 icnv idet vgvar vglow bias
XRcore vdd iref_core 0 rppd w=0.5u l=20u
XRdet idet 0 0 rppd w=0.5u l=80u
XRvg vgvar 0 0 rppd w=0.5u l=80u

* TANK STAND-IN
* The stand-in keeps running while en is low, which is harder on the prescaler than the silent
* tank of a disabled core.
Vtank_p tank_p 0 sin(0.45 0.2 10G)
Vtank_n tank_n 0 sin(0.45 -0.2 10G)
Rtank_p tank_p tkp 80
Rtank_n tank_n tkn 80

* CONTROLS
* en falls at 10 ns and rises at 30 ns, then tm_en falls at 40 ns. 100 ps edges behind 1 kohm.
Ven en_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})
Ren en_src en 1k
Vtm tm_en_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Rtm tm_en_src tm_en 1k

* BUFFER AND PRESCALER
Xbuf vdd 0 tkp tkn outp outn ibuf cml_buffer
Cw_outp outp 0 8f
Cw_outn outn 0 8f
Cpll_p outp 0 20f
Cpll_n outn 0 20f
Xpre vdd_pre 0 en outp outn tm_en pclk idiv1 idiv2 idiv3 idiv4 icnv oditankvco_prescaler
Cpclk pclk 0 10f

.control
save v(vdd) v(pclk) v(en) v(xpre.d1p) v(xpre.d1n) v(xpre.d2p) v(xpre.d2n) v(xpre.d4p) v(xpre.d4n) i(vpre)
tran 1p 60n 0 5p
let vmid = 0.5 * mean(v(vdd))
set failed = 0

* RUNNING BEFORE THE FIRST DISABLE
let t_on1 = -1
let t_on2 = -1
meas tran t_on1 when v(pclk)=$&vmid rise=1 td=2n
meas tran t_on2 when v(pclk)=$&vmid rise=3 td=2n
if t_on1 lt 0 or t_on2 lt 0 or t_on2 gt 10n
  echo "error: no pclk before en fell"
  set failed = 1
end

* SUPPLY CURRENT
* Read 10 ns after each disable, once the stage 1 clock gates have discharged.
let i_en_low = 1
let i_tm_low = 1
meas tran i_en_low avg i(vpre) from=20n to=30n
meas tran i_tm_low avg i(vpre) from=50n to=60n
let prescaler_off_ua = -1e6 * min(i_en_low, i_tm_low)

* ACTIVITY WHILE DISABLED
* A stage counts as active when its differential output passes 50 mV, or pclk its midpoint, in
* either disabled window (15 to 30 ns with en low, 45 to 60 ns with tm_en low).
let d1 = v(xpre.d1p) - v(xpre.d1n)
let d2 = v(xpre.d2p) - v(xpre.d2n)
let d4 = v(xpre.d4p) - v(xpre.d4n)
let active = 0
foreach start 15n 45n
  let t_d1 = -1
  let t_d2 = -1
  let t_d4 = -1
  let t_pclk = -1
  meas tran t_d1 when d1=0.05 cross=1 td=$start
  meas tran t_d2 when d2=0.05 cross=1 td=$start
  meas tran t_d4 when d4=0.05 cross=1 td=$start
  meas tran t_pclk when v(pclk)=$&vmid cross=1 td=$start
  let stop = $start + 15n
  let active = active + (t_d1 gt 0 and t_d1 lt stop) + (t_d2 gt 0 and t_d2 lt stop)
  let active = active + (t_d4 gt 0 and t_d4 lt stop) + (t_pclk gt 0 and t_pclk lt stop)
end

* WAKE-UP
* From en rising at 30.05 ns to the third pclk rise, whose period to the fourth must already be
* 16 tank periods within 2%.
let t_wake = -1
let t_next = -1
meas tran t_wake when v(pclk)=$&vmid rise=3 td=30.05n
meas tran t_next when v(pclk)=$&vmid rise=4 td=30.05n
if t_wake lt 0 or t_next gt 40n or abs((t_next - t_wake) * 10G / 16 - 1) gt 0.02
  echo "error: pclk did not resume at 16 tank periods after en rose"
  set failed = 1
end

if $failed = 0
  let prescaler_wake_ns = (t_wake - 30.05n) * 1e9
  echo "prescaler_off_ua = $&prescaler_off_ua"
  echo "prescaler_off_active = $&active"
  echo "prescaler_wake_ns = $&prescaler_wake_ns"
end
.endc
.end
