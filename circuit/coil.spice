* Lumped centre-tapped coil, outside the drawn core
.subckt coil tkp tkn ct
* HALVES
L1 tkp sp 0.109n               ; 0.35 nH differential with K 0.6
R1 sp ct 1.1                   ; 2.2 ohm differential, Q 10 at 10 GHz
L2 sn tkn 0.109n
R2 sn ct 1.1
K12 L1 L2 0.6                  ; common-mode inductance about 0.022 nH

* WINDING CAPACITANCE
C1 tkp 0 10f
C2 tkn 0 10f
.ends
