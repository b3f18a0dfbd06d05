.subckt cml_div2 vdd vss clkp clkn outp outn iref en
* TAIL MIRROR
* The mirror gate stays biased while disabled and switches between the tails and the clock pairs
* open, so the stage is ready within a few ns of en. Switches under the tails kicked the shared
* gate through 320 um of tail and stalled the wake-up for over 8 ns.
XM1 iref iref vss vss sg13_lv_nmos w=8u l=0.3u ng=2            ; diode, 2.5 uA/um for a low VDSsat
XM3 sw_m iref vss vss sg13_lv_nmos w=160u l=0.3u ng=40         ; 1:20, 0.34 mA a latch at tt, 0.25 mA and 20 mV out of triode at slow
XM4 sw_s iref vss vss sg13_lv_nmos w=160u l=0.3u ng=40
XM5 tail_m en sw_m vss sg13_lv_nmos w=20u l=0.13u ng=4         ; tail switch, about 10 mV
XM6 tail_s en sw_s vss sg13_lv_nmos w=20u l=0.13u ng=4

* MASTER LATCH
XM7 track_m clkp tail_m vss sg13_lv_nmos w=8u l=0.13u ng=2    ; 4 um left the tail in triode at slow, 12 um slowed stage 1
XM8 hold_m clkn tail_m vss sg13_lv_nmos w=8u l=0.13u ng=2
* The unequal track pair breaks the symmetry of the netlist, so the divider leaves its balanced point.
XM9 master_n outn track_m vss sg13_lv_nmos w=4u l=0.13u ng=2    ; VGS low enough for the stack at slow
XM10 master_p outp track_m vss sg13_lv_nmos w=4.4u l=0.13u ng=2
XM11 master_n master_p hold_m vss sg13_lv_nmos w=9u l=0.13u ng=2  ; holds with a 0.15 V clock at 1 to 3 GHz
XM12 master_p master_n hold_m vss sg13_lv_nmos w=9u l=0.13u ng=2
XR1 vdd master_p vss rsil w=0.5u l=92u                          ; about 1.25 kohm, rsil keeps the gain at fast
XR2 vdd master_n vss rsil w=0.5u l=92u

* SLAVE LATCH
XM13 track_s clkn tail_s vss sg13_lv_nmos w=8u l=0.13u ng=2
XM14 hold_s clkp tail_s vss sg13_lv_nmos w=8u l=0.13u ng=2
XM15 outn master_p track_s vss sg13_lv_nmos w=4u l=0.13u ng=2
XM16 outp master_n track_s vss sg13_lv_nmos w=4u l=0.13u ng=2
XM17 outn outp hold_s vss sg13_lv_nmos w=9u l=0.13u ng=2
XM18 outp outn hold_s vss sg13_lv_nmos w=9u l=0.13u ng=2
XR3 vdd outp vss rsil w=0.5u l=92u
XR4 vdd outn vss rsil w=0.5u l=92u
.ends
