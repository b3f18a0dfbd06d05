.subckt peak_detector vdd vss inp inn out ref idet
* BIAS
XRB idet bdiode vss rppd w=0.5u l=38u                   ; 20 kohm, lifts the follower gates 0.2 V above the diode
XMB bdiode bdiode vss vss sg13_lv_nmos w=2u l=1u        ; 10 uA reference for all four sinks

* RECTIFIER
* The rectifier's followers carry the carrier and run in RF mode. The replica's gates are held at
* AC ground, so it runs on the quasi-static card, whose DC currents are the RF card's (the level
* at 0.5 V, tt, moves by 0.3 uV between the two).
XCP inp gp cap_cmim w=8.2u l=8.2u                       ; 100 fF, the tank sees 12.9 fF and 42 kohm a side
XCN inn gn cap_cmim w=8.2u l=8.2u
XRP gp idet vss rppd w=0.5u l=96u                       ; 50 kohm, corner near 30 MHz
XRN gn idet vss rppd w=0.5u l=96u
XM1 vdd gp out vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1 ; follows the higher side
XM2 vdd gn out vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XMS1 out bdiode vss vss sg13_lv_nmos w=2u l=1u          ; 10 uA sink, droop under 1 mV a cycle into 1.5 pF
XCH out vss cap_cmim w=18u l=18u                        ; 0.5 pF hold

* REPLICA
* Three sinks of the rectifier's size: the extra nVt ln 3 tracks the followers' conduction loss over temperature.
XCRP vss grp cap_cmim w=8.2u l=8.2u                     ; matches the input coupling
XCRN vss grn cap_cmim w=8.2u l=8.2u
XRRP grp idet vss rppd w=0.5u l=96u
XRRN grn idet vss rppd w=0.5u l=96u
XM3 vdd grp ref vss sg13_lv_nmos w=8u l=0.13u ng=4
XM4 vdd grn ref vss sg13_lv_nmos w=8u l=0.13u ng=4
XMS2 ref bdiode vss vss sg13_lv_nmos w=2u l=1u
XMS3 ref bdiode vss vss sg13_lv_nmos w=2u l=1u
XMS4 ref bdiode vss vss sg13_lv_nmos w=2u l=1u
XCHR ref vss cap_cmim w=18u l=18u
.ends
