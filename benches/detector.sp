peak detector line against swing, common mode and bias
.option method=gear reltol=1e-4
.param amp=0.5 vcm=0.6
Vdd vdd 0 {vdd}
Vsp sp 0 dc {vcm} sin({vcm} {amp/2} 10g)
Vsn sn 0 dc {vcm} sin({vcm} {-amp/2} 10g)
Rsp sp inp 80
Rsn sn inn 80
Idet vdd idet 10u
Xdet vdd 0 inp inn out ref idet peak_detector
Cout out 0 1p
Cref ref 0 1p
.tran 1p 4n 0 2p
.control
set amps = ( 0.3 0.4 0.5 0.6 0.7 0.8 )
set cms = ( 0.5 0.6 0.7 )
set ibs = ( 9u 10u 11u )
foreach ib $ibs
  foreach cm $cms
    foreach a $amps
      alterparam amp = $a
      alterparam vcm = $cm
      reset
      alter idet dc = $ib
      run
      let vdiff = v(inp) - v(inn)
      let vdet = v(out) - v(ref)
      meas tran swing max vdiff from=3n to=4n
      meas tran level avg vdet from=3n to=4n
      echo "detpoint $ib $cm $a $&swing $&level"
      destroy all
    end
  end
end
.endc
.end
