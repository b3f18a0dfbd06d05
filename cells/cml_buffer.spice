.subckt cml_buffer vdd vss inp inn outp outn iref
* TAIL MIRROR
XM1 iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1          ; 40 uA diode, gate 0.53 V typ and 0.59 V at slow
XM2 tail iref vss vss sg13_lv_nmos w=150u l=0.5u ng=75       ; 75 diode fingers for the 3.0 mA tail

* GATE BIAS
XM3 vbias iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1         ; 40 uA through the bias resistor
XR1 vdd vbias vss rppd w=0.5u l=3u                           ; about 1.7 kohm, gates sit about 70 mV under vdd
XR2 vbias gate_p vss rppd w=0.5u l=40u                       ; about 20 kohm, high-pass corner near 0.25 GHz
XR3 vbias gate_n vss rppd w=0.5u l=40u

* INPUT COUPLING
* The top plate faces the tank and the bottom plate the gate, so the bottom-plate parasitic stays off the tank.
XC1 inp gate_p cap_cmim w=3.6u l=3.6u                        ; about 19 fF, tank sees about 10 fF in series with the gate
XC2 inn gate_n cap_cmim w=3.6u l=3.6u

* PAIR AND LOADS
XM4 outn gate_p tail vss sg13_lv_nmos w=12u l=0.13u ng=6     ; 125 uA/um, best gain for 11 fF of tank load
XM5 outp gate_n tail vss sg13_lv_nmos w=12u l=0.13u ng=6
XR4 vdd outn vss rppd w=4u l=4u                              ; about 280 ohm, sets 17 GHz into 20 fF and one divider
XR5 vdd outp vss rppd w=4u l=4u
.ends
