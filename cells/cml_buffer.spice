.subckt cml_buffer vdd vss inp inn outp outn iref
* TAIL MIRROR
XM1 iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1          ; 40 uA diode
XM2 tail iref vss vss sg13_lv_nmos w=200u l=0.5u ng=100      ; 1:100, about 3.5 mA at tt

* GATE BIAS
XM3 vbias iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1         ; 40 uA through the bias resistor
XR1 vdd vbias vss rppd w=0.5u l=6u                           ; about 3.4 kohm, gates about 0.14 V under vdd for pair headroom
XR2 vbias gate_p vss rppd w=0.5u l=40u                       ; about 20 kohm, high-pass corner near 0.1 GHz
XR3 vbias gate_n vss rppd w=0.5u l=40u

* INPUT COUPLING
* The top plate faces the tank and the bottom plate the gate, so the bottom-plate parasitic stays off the tank.
XC1 inp gate_p cap_cmim w=5.5u l=5.5u                        ; about 47 fF, holds the tank load under 20 fF a side with the pair in RF mode
XC2 inn gate_n cap_cmim w=5.5u l=5.5u

* PAIR AND LOADS
* Low loads with a large tail trade gain for bandwidth and current, because the divider behind is AC-coupled
* and needs swing rather than a particular common mode.
XM4 outn gate_p tail vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1 ; narrow so the gate takes a larger share of the coupled swing
XM5 outp gate_n tail vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XR4 vdd outn vss rppd w=4u l=3u                              ; about 195 ohm
XR5 vdd outp vss rppd w=4u l=3u
.ends
