* TANK
Lp tkp ct 0.175n
Ln tkn ct 0.175n
Cd tkp tkn 0.5p
Cp tkp 0 0.4p
Cn tkn 0 0.4p
Rtank tkp tkn 300
Rcm ct 0 50                  ; damps the common mode, carries no differential noise

* LIMITER
* Noiseless negative conductance of 2/Rtank for small signals, limited to 0.67 mA.
Bneg tkp tkn i = -6.6667m * 0.1 * tanh(v(tkp, tkn) / 0.1)

* BIAS STAND-IN
Vbias bias 0 0.5
Rbias bias tg 1k
Cbias tg 0 1p

* PROBE DEVICE
* A small NMOS across the tank whose noise peaks at one phase, for a term computed by hand.
Vprobe_s probe_s 0 -0.5
Xprobe tkp tkn probe_s probe_s sg13_lv_nmos w=1u l=0.13u ng=1
