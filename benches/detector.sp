peak detector line against swing and bias, read after 45 ns of settling
* Trapezoidal steps with trtol 20: at tt, 0.5 V and 10 uA the level reads within 0.001% of a run
* at reltol 1e-5 and 0.5 ps steps, where gear at trtol 7 reads 0.087% low, in a third less CPU.
.option method=trap reltol=1e-4 trtol=20
.param amp=0.5
Vdd vdd 0 {vdd}

* TANK STAND-IN
* 80 ohm a side is the tank's source impedance at resonance seen from the detector taps.
Vsp sp 0 dc 0.5 sin(0.5 {amp/2} 10g)
Vsn sn 0 dc 0.5 sin(0.5 {-amp/2} 10g)
Rsp sp inp 80
Rsn sn inn 80

* DETECTOR AND TESTER LOAD
Idet vdd idet 10u
Xdet vdd 0 inp inn out ref idet peak_detector
Cout out 0 1p
Cref ref 0 1p

.control
* The line is fitted over 0.3 to 0.8 V; 0 and 0.15 V give the dead and live readings. The output
* is within 0.4 mV of its end value 25 ns after the tone starts and moves under 0.1 mV from 35
* to 55 ns (tt, 0.5 V). Each point is read over 45 to 50 ns against 40 to 45 ns: read at 35 to
* 40 ns, a detector whose replica keeps one sink of three still moved 0.04 mV at a 20 mV level.
set amps = ( 0 0.15 0.3 0.4 0.5 0.6 0.7 0.8 )
set ibs = ( 9u 10u 11u )
foreach ib $ibs
  foreach a $amps
    alterparam amp = $a
    reset
    alter idet dc = $ib

    * DC values of the slow nodes, against which the transient's first point is checked
    op
    let dc_out = v(out)
    let dc_ref = v(ref)
    let dc_gp = v(xdet.gp)
    let dc_grp = v(xdet.grp)
    let dc_bias = v(xdet.bdiode)
    set dcout = "$&dc_out"
    set dcref = "$&dc_ref"
    set dcgp = "$&dc_gp"
    set dcgrp = "$&dc_grp"
    set dcbias = "$&dc_bias"

    tran 2p 50n 0 2p
    let err_out = abs(v(out)[0] - $dcout)
    let err_ref = abs(v(ref)[0] - $dcref)
    let err_gp = abs(v(xdet.gp)[0] - $dcgp)
    let err_grp = abs(v(xdet.grp)[0] - $dcgrp)
    let err_bias = abs(v(xdet.bdiode)[0] - $dcbias)
    let vdiff = v(inp) - v(inn)
    let vdet = v(out) - v(ref)
    meas tran swing max vdiff from=45n to=50n
    meas tran level avg vdet from=45n to=50n
    meas tran early avg vdet from=40n to=45n
    echo "detpoint $ib $a $&swing $&level $&early $&err_out $&err_ref $&err_gp $&err_grp $&err_bias"
    destroy all
  end
end
.endc
.end
