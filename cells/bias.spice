.subckt bias vdd vss ibias iref_core ibuf idiv1 idiv2 idiv3 idiv4 icnv idet vgvar vglow
* INPUT DIODE
XMIN ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2       ; 50 uA, L 1 um for matching and output resistance

* CORE REFERENCE
XMCORE iref_core ibias vss vss sg13_lv_nmos w=40u l=1u ng=8 ; 200 uA, four units of the input diode, for the core's reference

* SOURCED BRANCHES
XMPS pdiode ibias vss vss sg13_lv_nmos w=10u l=1u ng=2      ; 50 uA into the PMOS diode
XMPD pdiode pdiode vdd vdd sg13_lv_pmos w=20u l=1u ng=4     ; 4 um per 10 uA, VSDsat about 0.15 V
XMBUF ibuf pdiode vdd vdd sg13_lv_pmos w=29u l=2u ng=4      ; 40 uA, L 2 um and trimmed width centre the branch over the corners
XMD1 idiv1 pdiode vdd vdd sg13_lv_pmos w=29u l=2u ng=4      ; 40 uA
XMD2 idiv2 pdiode vdd vdd sg13_lv_pmos w=14.5u l=2u ng=2    ; 20 uA
XMD3 idiv3 pdiode vdd vdd sg13_lv_pmos w=14.5u l=2u ng=2    ; 20 uA
XMD4 idiv4 pdiode vdd vdd sg13_lv_pmos w=14.5u l=2u ng=2    ; 20 uA
XMCNV icnv pdiode vdd vdd sg13_lv_pmos w=14.5u l=2u ng=2    ; 20 uA
XMDET idet pdiode vdd vdd sg13_lv_pmos w=4u l=1u ng=1       ; 10 uA, detector and replica

* VARACTOR GATE BIAS
XMVG vgvar pdiode vdd vdd sg13_lv_pmos w=8u l=2u ng=2       ; 10 uA, long for flicker on the varactor bias
* Both slices sit on one level: with the lower slice 0.27 V under the upper one, band 4's gain at
* vtune 0.6 V fell to 223 MHz/V at slow, where vdd leaves the upper level no room to rise
* (design notes, Varactor slices). The two taps stay, 10 mV apart, each behind its own filter.
XRVG vgvar vglow vss rppd w=0.5u l=2u                       ; about 1.6 kohm, the lower slice 10 mV under the upper
XRVL vglow vgd vss rppd w=0.5u l=115u                       ; about 58 kohm, both steps near vtune 0.6 V at tt
XMVD vgd vgd vss vss sg13_lv_nmos w=2u l=0.25u ng=2         ; same L as the varactors, so both levels track their threshold
.ends
