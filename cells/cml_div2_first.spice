.subckt cml_div2_first vdd vss clkp clkn outp outn iref en
* ENABLE
XM1 en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM3 iref en_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1         ; sinks iref and holds the tail gates at vss while disabled

* TAIL MIRROR
XM4 iref iref vss vss sg13_lv_nmos w=8u l=0.5u ng=4          ; diode, 5 uA/um at 40 uA
XM5 tail_m iref vss vss sg13_lv_nmos w=200u l=0.5u ng=100    ; 25 x iref a latch, low density for the 0.08 V the stack leaves
XM6 tail_s iref vss vss sg13_lv_nmos w=200u l=0.5u ng=100

* MASTER LATCH
* The clock pair is unequal on purpose. With no clock the wide side carries most of the tail, so the
* master tracks and the slave holds, the ring is open and the divider stays static.
XM7 track_m clkp tail_m vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 2:1 steering offset, static with 690 ohm loads
XM8 hold_m clkn tail_m vss sg13_lv_nmos w=4u l=0.13u ng=2
* The 5.6u side sets the state the divider holds and breaks the symmetry of the netlist.
XM9 master_n outn track_m vss sg13_lv_nmos w=4u l=0.13u ng=2
XM10 master_p outp track_m vss sg13_lv_nmos w=5.6u l=0.13u ng=2
XM11 master_n master_p hold_m vss sg13_lv_nmos w=8u l=0.13u ng=2
XM12 master_p master_n hold_m vss sg13_lv_nmos w=8u l=0.13u ng=2
XR1 vdd master_p vss rppd w=1.5u l=3.7u                      ; about 690 ohm, the most that still keeps the stage static
XR2 vdd master_n vss rppd w=1.5u l=3.7u

* SLAVE LATCH
XM13 track_s clkn tail_s vss sg13_lv_nmos w=4u l=0.13u ng=2
XM14 hold_s clkp tail_s vss sg13_lv_nmos w=8u l=0.13u ng=2
XM15 outn master_p track_s vss sg13_lv_nmos w=4u l=0.13u ng=2
XM16 outp master_n track_s vss sg13_lv_nmos w=4u l=0.13u ng=2
XM17 outn outp hold_s vss sg13_lv_nmos w=8u l=0.13u ng=2
XM18 outp outn hold_s vss sg13_lv_nmos w=8u l=0.13u ng=2
XR3 vdd outp vss rppd w=1.5u l=3.7u
XR4 vdd outn vss rppd w=1.5u l=3.7u
.ends
