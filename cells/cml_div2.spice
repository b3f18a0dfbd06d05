.subckt cml_div2 vdd vss clkp clkn outp outn iref en
* ENABLE
XM1 en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM3 iref en_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1         ; sinks iref and holds the tail gates at vss while disabled

* TAIL MIRROR
XM4 iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1          ; diode, 5 uA/um at 20 uA
XM5 tail_m iref vss vss sg13_lv_nmos w=100u l=0.5u ng=25     ; 25 diode fingers a latch, 50 x iref for the cell
XM6 tail_s iref vss vss sg13_lv_nmos w=100u l=0.5u ng=25

* MASTER LATCH
XM7 track_m clkp tail_m vss sg13_lv_nmos w=4u l=0.13u ng=2   ; small to load the stage before, switch in triode
XM8 hold_m clkn tail_m vss sg13_lv_nmos w=4u l=0.13u ng=2
* The unequal track pair breaks the symmetry of the netlist, so the divider leaves its balanced point.
XM9 master_n outn track_m vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XM10 master_p outp track_m vss sg13_lv_nmos w=3.5u l=0.13u ng=2
XM11 master_n master_p hold_m vss sg13_lv_nmos w=5u l=0.13u ng=2  ; wider than the track pair so the latch holds down to 1 GHz
XM12 master_p master_n hold_m vss sg13_lv_nmos w=5u l=0.13u ng=2
XR1 vdd master_p vss rppd w=1u l=4.5u                        ; about 1.25 kohm, full swing about 0.7 V at 0.6 mA
XR2 vdd master_n vss rppd w=1u l=4.5u

* SLAVE LATCH
XM13 track_s clkn tail_s vss sg13_lv_nmos w=4u l=0.13u ng=2
XM14 hold_s clkp tail_s vss sg13_lv_nmos w=4u l=0.13u ng=2
XM15 outn master_p track_s vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XM16 outp master_n track_s vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XM17 outn outp hold_s vss sg13_lv_nmos w=5u l=0.13u ng=2
XM18 outp outn hold_s vss sg13_lv_nmos w=5u l=0.13u ng=2
XR3 vdd outp vss rppd w=1u l=4.5u
XR4 vdd outn vss rppd w=1u l=4.5u
.ends
