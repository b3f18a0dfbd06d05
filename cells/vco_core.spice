.subckt vco_core vdd vss tkp tkn ct vtune band2 band1 band0 en iref vgvar vglow
* CROSS-COUPLED PAIR
* Each half is drawn as 56 fingers of 5 um and simulated as 14 RF-mode copies of four fingers,
* because the kit's RF gate term belongs to each instance and its RF card adds 40 nm to the
* charge length of a device under three fingers. The copies keep the drawn device's capacitance
* and charge its gate about 3.5 ohm, against about 1.1 ohm for the drawn fingers.
XMP tkp tkn vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=14 rfmode=1  ; wide for gm, loop gain 2.08 at slow on band 7 with the slice
XMN tkn tkp vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=14 rfmode=1

* FIXED TANK TRIM
XCFP tkp vss cap_cmim w=8.55u l=8.55u                   ; 110 fF a side centres the window between slow and fast
XCFN tkn vss cap_cmim w=8.55u l=8.55u

* VARACTORS
* Two slices a side, each a row of 1 um fingers simulated as RF-mode copies of one finger. The
* upper slice's gates sit on vgf and the lower slice's on vgfl, which the bias block now holds
* 10 mV under vgf: 0.27 V apart, band 4's gain at vtune 0.6 V fell to 223 MHz/V at slow.
XCVPH tkp gvph cap_cmim w=19.3u l=19.3u                   ; 0.56 pF, five times the upper slice's peak
XCVNH tkn gvnh cap_cmim w=19.3u l=19.3u
XMVPH vtune gvph vtune vss sg13_lv_nmos w=1u l=0.25u ng=1 m=22 rfmode=1   ; 110 to 37 fF, step near vtune 0.6 V
XMVNH vtune gvnh vtune vss sg13_lv_nmos w=1u l=0.25u ng=1 m=22 rfmode=1
XRGPH gvph vgf vss rppd w=0.5u l=9.6u                     ; 5 kohm, at most 10 kohm for FM noise
XRGNH gvnh vgf vss rppd w=0.5u l=9.6u
XCVPL tkp gvpl cap_cmim w=17.5u l=17.5u                   ; 0.46 pF, five times the lower slice's peak
XCVNL tkn gvnl cap_cmim w=17.5u l=17.5u
XMVPL vtune gvpl vtune vss sg13_lv_nmos w=1u l=0.25u ng=1 m=18 rfmode=1   ; 90 to 31 fF, step with the upper slice's
XMVNL vtune gvnl vtune vss sg13_lv_nmos w=1u l=0.25u ng=1 m=18 rfmode=1
XRGPL gvpl vgfl vss rppd w=0.5u l=9.6u
XRGNL gvnl vgfl vss rppd w=0.5u l=9.6u

* Each level has its own filter, so the two slices' bias noise is uncorrelated.
XRVF vgvar vgf vss rppd w=0.5u l=1520u                    ; 800 kohm with 40 pF, corner near 5 kHz for FM noise at 100 kHz
XCVF1 vgf vss cap_cmim w=73u l=73u
XCVF2 vgf vss cap_cmim w=73u l=73u
XCVF3 vgf vss cap_cmim w=73u l=73u
XCVF4 vgf vss cap_cmim w=73u l=73u
XCVF5 vgf vss cap_cmim w=73u l=73u
XRVL vglow vgfl vss rppd w=0.5u l=1520u
XCVL1 vgfl vss cap_cmim w=73u l=73u
XCVL2 vgfl vss cap_cmim w=73u l=73u
XCVL3 vgfl vss cap_cmim w=73u l=73u
XCVL4 vgfl vss cap_cmim w=73u l=73u
XCVL5 vgfl vss cap_cmim w=73u l=73u

* BAND BANK
XBI0 band0 bn0 vdd vss inv_core
XBI1 band1 bn1 vdd vss inv_core
XBI2 band2 bn2 vdd vss inv_core
XU0 tkp tkn band0 bn0 vss band_unit
XU1 tkp tkn band1 bn1 vss band_unit
XU2 tkp tkn band1 bn1 vss band_unit
XU3 tkp tkn band2 bn2 vss band_unit
XU4 tkp tkn band2 bn2 vss band_unit
XU5 tkp tkn band2 bn2 vss band_unit
XU6 tkp tkn band2 bn2 vss band_unit

* REFERENCE
XRREF vdd sref vss rppd w=4u l=12.94u                   ; 880 ohm, 14 times the tail degeneration
XMREF iref iref sref vdd sg13_lv_pmos w=100u l=1u ng=20 ; 200 uA, 1:14 to the tail, so the reference noise counts a quarter as much

* GATE FILTER
* tgate is on the top plates, so the bottom plates' coupling to the substrate lands on vdd.
XRF iref tgate vss rppd w=0.5u l=280u                   ; 150 kohm, 13 us with the gates, settles within 100 us at slow
XCF1 tgate vdd cap_cmim w=72.7u l=72.7u                 ; 79 pF in ten, each under the kit's MIM area limit; the tail and slice gates add 9.5 pF
XCF2 tgate vdd cap_cmim w=72.7u l=72.7u
XCF3 tgate vdd cap_cmim w=72.7u l=72.7u
XCF4 tgate vdd cap_cmim w=72.7u l=72.7u
XCF5 tgate vdd cap_cmim w=72.7u l=72.7u
XCF6 tgate vdd cap_cmim w=72.7u l=72.7u
XCF7 tgate vdd cap_cmim w=72.7u l=72.7u
XCF8 tgate vdd cap_cmim w=72.7u l=72.7u
XCF9 tgate vdd cap_cmim w=72.7u l=72.7u
XCF10 tgate vdd cap_cmim w=72.7u l=72.7u

* TAIL
XRDEG vdd stail vss rppd w=14u l=3.09u                  ; 63 ohm, 0.18 V at 2.8 mA, cuts the tail's gain from gate noise to 0.4 of its gm
XMTAIL dtail tgate stail vdd sg13_lv_pmos w=1400u l=1u ng=280   ; L 1 um for flicker, 2.8 mA

* TAIL SLICE FOR THE LOW BANDS
XMSW sslice bn2 vdd vdd sg13_lv_pmos w=200u l=0.13u ng=20    ; about 10 ohm, part of the slice degeneration
XRDS sslice rslice vss rppd w=8u l=2.49u                  ; 90 ohm, with the switch 0.18 V at 1.76 mA like the tail
XMSL dtail tgate rslice vdd sg13_lv_pmos w=880u l=1u ng=88  ; 1.76 mA on bands 4 to 7, loop gain 2.2 at slow on band 7 for the carrier losses

* ENABLE STEERING
* The enable PMOS and its twin sit in their own n-well on the tail drain.
XIE1 en en_n vdd vss inv_drive
XIE2 en_n en_b vdd vss inv_drive
XMEN ct en_n dtail dtail sg13_lv_pmos w=1400u l=0.13u ng=140  ; bulk on the tail drain drops the threshold, tail 0.11 V out of triode at slow; its overlap kicks the tail gate
XMST dummy en_b dtail dtail sg13_lv_pmos w=1400u l=0.13u ng=140 ; matches the enable switch, so the tail drain stays put
XMDUM dummy dummy vss vss sg13_lv_nmos w=840u l=0.13u ng=168 ; VGS near the running ct at 2.8 mA
XRPRE dummy ct vss rppd w=0.5u l=9.6u                    ; 5 kohm, holds ct while disabled and leaks 30 to 50 uA while enabled

* CENTRE TAP
XCCT ct vss cap_cmim w=36u l=36u                        ; 2 pF, 4 ohm near 2f0; 6 pF or more lets the envelope squeg
.ends

.subckt band_unit tkp tkn on off vss
XCA tkp a cap_cmim w=7u l=7u                            ; 75 fF a side, 27 fF differential step
XCB tkn b cap_cmim w=7u l=7u
* The switch is two halves mirrored about the tank's axis, each with one end strip on a and one on b,
* so that both ends carry the same junction.
XMSA a on b vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1 ; 13 ohm on with its twin, unit Q near 33; RF mode as drawn
XMSB a on b vss sg13_lv_nmos w=25u l=0.13u ng=5 rfmode=1
XRA a off vss rppd w=0.5u l=38u                         ; 20 kohm, drives the switch ends to vdd when off
XRB b off vss rppd w=0.5u l=38u
.ends

.subckt inv_core in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends

.subckt inv_drive in out vdd vss
* The switch gates swing rail to rail while the switches' sources sit near 0.45 V, so a switch
* turns on late in a falling gate edge and off early in a rising one. A weak pull-up puts the
* switching point low: en_b rises only once en_n is low, and the enable switch is on before
* its twin turns off (tail gate kick at enable 1.8 to 0.6 mV at fast).
XMP out in vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2      ; weak pull-up, low switching point
XMN out in vss vss sg13_lv_nmos w=40u l=0.13u ng=4      ; strong pull-down, the enable switch turns on first
.ends
