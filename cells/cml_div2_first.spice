.subckt cml_div2_first vdd vss clkp clkn outp outn iref en
* ENABLE
* The clock gates stay biased while disabled and only the source switch opens, so the stage is ready
* as soon as en rises. Pulling iref low instead left 0.2 pC on the coupling caps to recharge from
* 40 uA, and the stage took about 10 ns to wake.
XM1 foot en vss vss sg13_lv_nmos w=160u l=0.13u ng=32           ; about 6 mV at 2 mA, 80 um lost 5% of margin at slow
XM2 ref_s vdd vss vss sg13_lv_nmos w=3.4u l=0.13u ng=1          ; always-on twin of the source switch, 1:48 like the diode

* CLOCK BIAS AND COUPLING
* The clock transistors have their sources on the switch and no tail, because three stacked levels
* do not fit at 1.08 V and -20 C. Their gates are AC-coupled and biased as mirrors of the diode.
XM4 iref iref ref_s vss sg13_lv_nmos w=1u l=0.13u ng=1          ; reference diode, 40 uA/um like the clock transistors
XR5 iref bias_p vss rppd w=0.5u l=10u                           ; about 5 kohm, corner near 0.2 GHz
XR6 iref bias_n vss rppd w=0.5u l=10u
XC1 bias_p clkp cap_cmim w=10u l=10u                            ; about 150 fF, six times the gate behind it
XC2 bias_n clkn cap_cmim w=10u l=10u

* MASTER LATCH
* The stage is symmetric. The unequal track pair of stage 2 and the tank noise move it off its
* balanced point in simulation, as mismatch does on silicon.
* The clock pairs carry the carrier and run in RF mode.
XM7 track_m bias_p foot vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1 ; 0.48 mA at the bias point, equal on both clock phases
XM8 hold_m bias_n foot vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
XM9 master_n outn track_m vss sg13_lv_nmos w=6u l=0.13u ng=2    ; 8 um moves the sensitivity window under 8.5 GHz
XM10 master_p outp track_m vss sg13_lv_nmos w=6u l=0.13u ng=2
XM11 master_n master_p hold_m vss sg13_lv_nmos w=6u l=0.13u ng=2
XM12 master_p master_n hold_m vss sg13_lv_nmos w=6u l=0.13u ng=2
XR1 vdd master_p vss rsil w=0.5u l=55u                          ; about 745 ohm, rsil rises with temperature and holds the gain at fast
XR2 vdd master_n vss rsil w=0.5u l=55u

* SLAVE LATCH
XM13 track_s bias_n foot vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
XM14 hold_s bias_p foot vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
XM15 outn master_p track_s vss sg13_lv_nmos w=6u l=0.13u ng=2
XM16 outp master_n track_s vss sg13_lv_nmos w=6u l=0.13u ng=2
XM17 outn outp hold_s vss sg13_lv_nmos w=6u l=0.13u ng=2
XM18 outp outn hold_s vss sg13_lv_nmos w=6u l=0.13u ng=2
XR3 vdd outp vss rsil w=0.5u l=55u
XR4 vdd outn vss rsil w=0.5u l=55u
.ends
