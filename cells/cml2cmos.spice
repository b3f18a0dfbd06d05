.subckt cml2cmos vdd vss inp inn out iref en
* ENABLE
* A pull-down here would draw current through the input pair, whose gates sit at vdd while disabled.
XM1 amp_out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; holds the amplifier output high, so out stays at 0

* TAIL MIRROR
* The mirror gate stays biased while disabled, and only the switch above the tail opens.
XM2 iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1            ; diode, 10 uA/um at 20 uA
XM4 tail_sw iref vss vss sg13_lv_nmos w=50u l=0.5u ng=25       ; 1:25 for a 0.5 mA tail
XM5 tail en tail_sw vss sg13_lv_nmos w=20u l=0.13u ng=4        ; tail switch

* AMPLIFIER
XM6 mirror inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XM7 amp_out inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XM8 mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM9 amp_out mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* INVERTERS
XM10 stage1 amp_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM11 stage1 amp_out vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1    ; strong PMOS puts the threshold near the middle of the amplifier swing
XM12 stage2 stage1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM13 stage2 stage1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM14 out stage2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM15 out stage2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends
