Core layout
===========

The core is drawn by ``layout/vco_core.py``, a klayout.db script that places the kit's PCells
(nmos, pmos, rppd, cmim, ptap1, ntap1) one at a time and wires them with rectangles and via
arrays of its own. It reads every device size from ``cells/vco_core.spice``, so the drawn core
follows the schematic. ``make layout`` writes ``build/gds/vco_core.gds``, and ``make
layout-png`` draws ``doc/vco_core_layout.png`` from it.

Floorplan
---------

- The tank is symmetric about the vertical axis, with tkp on the left and tkn on the right.
  The coil's three pins (tkp, tkn, ct) and the two supply pins (vdd on TopMetal2 left of tkp,
  vss on Metal5 between tkp and ct) are at the top edge. The coil's pins are labelled on
  TopMetal2, where the coil lands.
- The cross-coupled pair is one row of eight units of 14 fingers, ABBABAAB (A drains on tkp, B
  on tkn), with a dummy at each end and a substrate tie row above, placed 8 um higher than the
  tank so that it sits close under the pins. Every drain strip has a column of Via1 onto a
  Metal2 plate, and each unit's plate climbs on full via arrays to a TopMetal1 island over the
  unit. The A and B units next to each other are partners: each contacts its own gates on a
  poly bar of five contact rows, and carries the strap on Metal1 and Metal2 on under its
  partner, whose drain stack takes it up. The A islands run up into a tkp strap on TopMetal1
  and TopMetal2 above the row, the B islands down into a tkn strap below it, each strap 6 um
  tall and joined to its own spine. The centre tap passes under both straps on Metal2 to
  Metal4, through a 4 um gap in the middle of the row and a gap in the vss stack.
- Each side has a column of caps under a 12 um TopMetal1 spine and a 20 um TopMetal2 spine,
  joined by TopVia2 along their length up to the pin: the fixed trim, the varactor coupling
  cap and the seven band caps. Past the pair the TopMetal2 spines are widened outwards to
  30 um, TopMetal2's slit-free width (on the vdd side only below the vdd strap). The band
  switches sit on the axis, one strip a unit, each as two halves of five fingers mirrored about
  the axis, with their bias resistors on either side and a substrate tie beside each switch.
  Both straps of a switch are covered with Via1 onto Metal2, which runs into a 3 um wide via
  stack, and each link reaches its cap on Metal5. The varactors lie across the axis below the
  trim, mirrored.
- The two trim caps have their bottom plates joined across the axis on Metal2 to Metal5, and
  the two varactors have their vtune straps joined across the axis on Metal1, because the
  differential current of each pair flows from one side to the other.
- Vertical Metal3 trunks beside the strips carry vss, vtune, vgf, the band bits and their
  inverses. The band inverters sit under their own trunks.
- Below the tank are the enable drivers, the enable and steering switches in their own n-well
  on the tail drain, the steering dummy, the centre-tap cap, and the tail block: eight tail
  units around the reference in three rows of three, with the band-2 slice below them.
- A channel of Metal4 lines on the left joins the lower blocks. The vss line (6 um, doubled on
  Metal5) runs up to the top strap, and the vdd line (6 um) is stacked every 12 um to a 26 um
  TopMetal2 strap above the channel, which turns along the top edge to the vdd pin. The
  other ports leave at the bottom edge, and every other line ends at its last connection.
  The resistors, the 79 pF gate filter (ten cmims) and the varactor bias filter (five) are
  at the bottom.

Checks
------

``signoff/vco_core.toml`` (kind analog) holds the core alone: the kit's DRC deck, Magic and
netgen LVS, C-only extraction, and one row on the extracted core (loop gain on band 7 with the
coil). Two of the kit's rules are measured by ``layout/rules.py`` as well, because the deck as
signoff runs it does not enforce them:

- LU.b is written as "every part of an N+ area within 20 um of a tie", but the deck passes an
  area when any part of it is within reach (``not_interacting`` on the grown ties). With the
  pair's tie row and guard ring left out (planted fault ``pair_tie_missing``), the deck still
  passes and our measure finds 124.1 um2 of the pair beyond reach.
- The wide-line spaces (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) are checked by the deck as the
  separation of a layer from its own wide part. On test layouts the deck caught a wide line
  beside a narrow one (0.5 um beside 0.2 um) but missed two wide lines close together: two
  0.5 um lines 0.19 um apart on Metal1 and 0.22 um apart on Metal2, and two 11 um plates
  0.4 um apart. Our measure checks each wide part against every other line of its layer.

The row ``em_violations`` holds the drawn metal to the process specification's current
density at 105 C: 2 mA/um on Metal2 to Metal5, 0.4 mA a Via1 to Via4 and 1.4 mA a TopVia1.
``layout/rules.py --em`` takes each device's terminal currents from an operating point of the
schematic at fast (en high and en low), feeds them into the metal where the layout says each
terminal joins it (``build/gds/vco_core.terminals.json``), solves every net as a resistor mesh
and counts the pieces, shared edges and via clusters over their limit. The first cut had 182,
most of them single vias and 0.6 um stubs on the vdd, vss, tail and enable paths, and the
present layout has none. The planted fault ``vss_strap_narrow`` narrows the vss strap to
0.6 um and gives 10.

The simulated core is Magic's extraction with each transistor's fingers joined into one
device (``layout/merge_fingers.py``), named after the schematic so that the phase-noise point
files and probes keep working. The widths, junction areas and every wiring capacitance are
kept, but couplings under 0.3 fF between two signal nets are moved to vss at both ends. A 15 ns
transient of the core alone with its coil took these CPU times at tt:

.. list-table::
   :header-rows: 1

   * - netlist
     - CPU (s)
     - swing (V)
   * - schematic
     - 4.8
     - 0.399
   * - Magic's extraction, one device a finger (733 transistors)
     - 187
     - 0.338
   * - fingers joined (27 transistors)
     - 86
     - 0.420
   * - fingers joined, couplings under 0.3 fF lumped
     - 10.7
     - 0.420

The 15 ns run is not settled, so its swing only compares the netlists. The joined netlist
spends its time on 891 couplings under 0.1 fF. The whole bench at tt took 591 CPU s on the
extracted core against 488 s on the schematic (both runs on a shared machine).

Magic's extraction of this kit gives no n-well junction. The enable switch and its steering
twin share an n-well of 1875 um2 (269 um of edge) on the tail drain, which now stops at the
gates instead of covering the buses (2361 um2 on the first cut), and its junction to the
substrate is in neither the schematic, where an ideal capacitor would break LVS, nor the
extracted core. It loads the tail drain, which already carries the drain junctions of the
1400 um tail and the 440 um slice, and no bench has measured its effect.

The extraction also ties each internal node of a serial rppd to ground through 1e15 ohm
(``Rfloat``). These resistors are noisy devices to ``.noise``, so the phase-noise point files
leave them out by name, with their reason, and print their share (below 1e-12 %).

The schematic's transistors carry the kit's pre-layout estimates of their own wiring, which the
extraction replaces with drawn wiring (``pre_layout=0``). The extracted core therefore runs
about 2.3% faster at band 4 (whole bench at tt, 10.11 GHz against 9.88 GHz on the first
cut's sizes), and the band plan is set on the extracted core.

Wiring resistance
-----------------

The C-only view hides the resistance of wires and vias, and the first cut was sized on it.
Signoff's RC view of the same GDS (``parasitics = "rc"``) gives Magic's resistor mesh, with
9 ohm a via from Via1 to Via4, 2.2 ohm a TopVia1 and 1.1 ohm a TopVia2. On that view the first
cut did not start: the vss pin sat at the bottom edge, 141 ohm of wiring away from
the pair's sources, and the tank's two trim caps were joined only through the vss trunks.

The figures below come from ``signoff sim`` of the core_loop bench on a copy of
``signoff/vco_core.toml`` with ``parasitics = "rc"`` under ``[library]``, and on the same
copy without it (C view), with one operating point added to the deck for the supply current.
The first cut is the layout of commit 464048a, the wiring rework that of e05b4b2, and the
bus layout that of 213b2af. The CPU time is that of the whole command, extraction included.

.. list-table::
   :header-rows: 1

   * - layout, view, corner
     - loop gain
     - supply (mA)
     - f on band 7 (GHz)
     - CPU (s)
   * - first cut, C, tt
     - 1.896
     - 3.813
     - 8.589
     - 18
   * - first cut, RC, tt
     - 0.248
     - 2.154
     - 8.919
     - 124
   * - wiring rework, C, tt
     - 1.890
     - 3.813
     - 8.583
     - 19
   * - wiring rework, RC, tt
     - 1.600
     - 3.818
     - 8.514
     - 149
   * - wiring rework, RC, fast
     - 1.478
     - 3.848
     - 8.684
     - 177
   * - bus layout, C, tt
     - 1.886
     - not read
     - 8.572
     - 23
   * - bus layout, RC, tt
     - 1.681
     - not read
     - 8.538
     - 212

The bus layout's runs used the core_loop bench without that operating point, so their supply
current is taken from the RC view configuration below. In the C view the bus layout gives
a core loop gain of 1.975 at slow and 1.755 at fast. The trim went from 400 fF to 242 fF a side
on the wiring rework and to 222 fF (12.1 um) on the bus layout, to keep band 7 where it
was, because the wider spines, buses and their top-metal straps add their own capacitance.

The resistances below are read from the RC netlist of the wiring rework, as the resistance
from the first node to the named device terminals tied together (the first cut's in brackets).
Where the bus layout differs, its figure comes first. A band unit's link runs from its
cap's bottom plate to the switch.

.. list-table::
   :header-rows: 1

   * - from
     - to
     - ohm
   * - vdd pin
     - degeneration resistor XRDEG
     - 1.05, was 1.43 (68.7)
   * - vdd pin
     - reference resistor XRREF
     - 3.43 (68.7)
   * - vdd pin
     - slice switch sources
     - 3.40 (68.8)
   * - vss pin
     - pair sources
     - 0.16 (141)
   * - vss pin
     - steering dummy sources
     - 9.5 (112)
   * - tkp pin
     - trim cap
     - 0.055, was 0.054 (0.100)
   * - tkp pin
     - varactor coupling cap
     - 0.063 (0.137)
   * - tkp pin
     - band caps
     - 0.073 (0.194)
   * - tkp pin
     - lowest band cap alone
     - 0.126
   * - tkp pin
     - pair drains
     - 0.42, was 0.78 (9.5)
   * - tkp pin
     - pair gates
     - 0.45, was 1.09
   * - tkn pin
     - pair drains
     - 0.49, was 0.89
   * - tkn pin
     - pair gates
     - 0.50, was 1.11
   * - band cap bottom plate
     - band switch (each unit)
     - 2.4 and 2.6 (23.6 and 23.9)
   * - ct pin
     - enable switch drains
     - 2.46 (17.5)

The two supply straps together come to 1.2 ohm from the pins to the tail's degeneration
resistor and the pair, against the 1 ohm we aimed at (1.6 ohm on the wiring rework). The
degeneration resistor's vdd head is now stacked over a box that reaches 1.6 um past the head,
which gives three rows of Via1 and Via2 instead of one. Most of what is left lies between that
stack and the resistor's own terminal, in the head's Metal1 and contacts, which the PCell
draws. The steering dummy's path matters only while the core is disabled.

The tank wiring is a loss. With L = 0.35 nH at 8.98 GHz (band 7, loopgain bench at slow) the
tank reactance is X = 19.7 ohm, so 0.4 V of peak differential swing drives 20 mA around the
tank. A resistance r on each side adds 2r to the loop, which the tank sees as a parallel
conductance of 2r/X2. Against the tank's 166 ohm at slow that is 0.86% of the tank's loss for
each 10 mOhm a side, or 8.6% for 0.1 ohm a side, so 5% of the tank conductance leaves about
60 mOhm a side for all the tank wiring. A band unit's own link is in series with its 75 fF
caps and its 13 ohm switch, and 2 ohm a side there costs 0.3% a unit.

The spines reach the caps through 54 to 126 mOhm a side, within about 0.1 ohm. On the wiring
rework the pair added 0.78 ohm, and scaling single nets of the RC netlist by 0.01 showed where
the loss was (RC loop gain 1.44 at that point): the tkp and tkn wiring gave +0.37, the band
units' links +0.04, and the unnamed nets, the tail and centre-tap nets and the supplies
nothing that counts.

The bus layout took the pair's connections up as follows:

- every drain strap is covered with Via1 onto a Metal2 plate (45 vias a unit instead of 18),
- every gate strap runs 1 um further down on Metal1, so each gate drop takes four rows of Via1,
- each Metal3 to Metal5 bus is doubled on TopMetal1 and TopMetal2 from its own spine to the
  far cap column, with TopVia1 and TopVia2 along its length.

The top-metal straps stop short of the centre-tap strap on the axis, and each keeps back from
the other bus, which lies 0.6 um away, so the two halves of a bus meet on the lower metals
under the centre tap. This brought the pin to the pair's drains from 0.78 to 0.42 ohm and to
its gates from 1.09 to 0.45 ohm on tkp (tkn 0.49 and 0.50). In Magic's reduced mesh most of
the rest lies in the links from a hub near the spine to each of the four units of a side
(0.66 to 2.5 ohm each), so the far units see the most. The tank wiring is still over the 5%
budget. In the RC view the disabled core's tank conductance at tt is 7.05 mS against 6.36 mS
in the C view, 11% more (16% on the wiring rework, 29% before the coil pins were joined to
TopMetal2 along their length).

The bus layout met the main configuration's rows on the extracted core (C view), with
the wiring rework's figures in brackets:

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - figure
     - CPU (s)
   * - loopgain
     - slow
     - loop gain 2.054 (2.057) at 8.975 GHz, tank 166 ohm
     - 8
   * - headroom
     - slow
     - 114.8 mV (114.9)
     - 61
   * - band_plan
     - tt
     - smallest step 151.3 MHz (152.3)
     - 12
   * - tuning
     - slow
     - 9.051 to 10.585 GHz (9.059 to 10.599), overlap 54.7 MHz (54.5)
     - 464
   * - tuning
     - fast
     - 9.380 to 10.715 GHz (9.400 to 10.745), overlap 67.4 MHz (67.4)
     - 473

``signoff run signoff/vco_core.toml`` passes on it (DRC, LVS, em_violations 0, both planted
faults caught), with a core loop gain of 1.755 at fast.

The RC view's loop-gain rows are still missed. These are the attempts so far, each read with
the RC view's fingers run as one instance (below):

- The wiring rework (top-edge pins, wide spines, joined trim plates): RC over C view 0.863 on
  band 0 and 0.873 on band 7 at tt (``signoff sim signoff/vco_core_rc.toml rc_view --corner
  tt`` on 24a4910).
- The pair's drains, gates and buses taken up on more vias and doubled top metal: 0.901 and
  0.894 at tt (the same command on 5203c63), and the figures of the CI run at every corner
  in the RC view configuration below.

The pair under its straps
~~~~~~~~~~~~~~~~~~~~~~~~~

The bus layout could not go much further, so the pair was redrawn around short vertical stacks
(floorplan above): each unit's drains climb straight to a TopMetal1 island over the unit, each
unit's gates join its partner's stack one unit away, and the islands reach a strap of their
own net on both top metals beside the row. The band switches were split into mirrored halves
with their straps on Metal2, and the coil's pins were labelled on TopMetal2. The resistances
below are read from signoff's RC extraction of commit 5697773 (``signoff extract
signoff/vco_core_rc.toml``), as before from the first node to the named terminals tied
together, with the figures of the bus layout in brackets.

.. list-table::
   :header-rows: 1

   * - from
     - to
     - ohm
   * - tkp pin
     - pair drains
     - 0.139 (0.42)
   * - tkp pin
     - pair gates
     - 0.199 (0.45)
   * - tkn pin
     - pair drains
     - 0.152 (0.49)
   * - tkn pin
     - pair gates
     - 0.208 (0.50)
   * - tkp pin
     - trim cap
     - 0.025 (0.055)
   * - tkp pin
     - varactor coupling cap
     - 0.033 (0.063)
   * - tkp pin
     - first and last band caps
     - 0.044 and 0.095 (0.075 and 0.126)
   * - band cap bottom plate
     - band switch (each unit)
     - 1.36 and 1.41 (2.4 and 2.6)
   * - ct pin
     - enable switch drains
     - 3.00 (2.46)
   * - vdd pin
     - degeneration resistor XRDEG
     - 1.05 (1.05), of which 0.25 is wiring
   * - vss pin
     - pair sources
     - 0.16 (0.16)

Most of what is left on the pair is contact resistance, which Magic charges at 17 ohm a
diffusion contact and 15 ohm a poly contact but counts by area. A pair unit's gate bar of 90
drawn contacts reads 0.73 ohm (about 21 contacts), the bar of 38 contacts on the bus layout
1.3 to 1.6 ohm, and each drain strip of the pair and of the band switches 2.4 to 7 ohm. With
every resistor that touches a pair terminal scaled by 0.01 the RC loop gain rose only 1.1% at
band 0 (tt), so the rest of the loss lies in the tank's own wiring.

To find it we ran the RC view's loop-gain deck at one frequency, the disabled core's resonance,
and summed the power in every wire resistor against the power that the 1 A probe delivers
(``ac lin 1`` with every node saved, tt, band 7, commit 2052d3c). The wiring took 4.9% of
the disabled tank's loss:

.. list-table::
   :header-rows: 1

   * - nets
     - share of the tank's loss
   * - tkn
     - 1.48%
   * - tkp
     - 1.00%
   * - varactor gates (gvp, gvn) and vtune
     - 0.83%
   * - band units' links (xu0_a to xu6_b)
     - about 1.4%
   * - vss (mostly the trim plates' join)
     - 0.24%

The largest single resistors were those next to each coil pin, which carry the whole tank
current, and Magic's mesh feeds each pin from its label point. With the labels on TopMetal1
the first resistor from the tkn pin took 1.0% of the loss alone. The tkn side loses more than
tkp because its strap lies below the row, about 20 um further down the spine. The varactors'
plate-to-gate link (2.3 ohm a side) and vtune strap (2.7 ohm) are left to the varactor's
redesign. Making the plate-to-gate strip on Metal5 0.9 um taller gave 0.1% at slow, and we
kept the varactor section as it was.

These changes each raised the RC view's loop gain against the C view's (``signoff sim
signoff/vco_core_rc.toml rc_view --corner tt`` on each commit, RC over C view, bands 0 and 7):

.. list-table::
   :header-rows: 1

   * - change
     - commit
     - band 0
     - band 7
   * - bus layout, RF-mode pair (RC bench fixed for RF-mode fingers)
     - d3de85c
     - 0.898
     - 0.892
   * - pair drains stacked over each unit, gates under the partner, straps above and below
     - 24795e2
     - 0.934
     - 0.914
   * - band switches in mirrored halves, straps on Metal2, wider links
     - 940e194
     - 0.937
     - 0.929
   * - coil pins labelled on TopMetal2
     - ae722b6
     - 0.943
     - 0.935
   * - trim plates joined on Metal2 to Metal5, TopMetal2 spines widened past the pair, 6 um straps
     - d80807f
     - 0.948
     - 0.940
   * - pair row 8 um higher, close under the pins
     - 2052d3c
     - 0.956
     - 0.947
   * - links' stacks back to 6 um, Metal5 alone (below)
     - c68aa3e
     - 0.955
     - 0.945

On c68aa3e's schematic the band 0 rows were met at every corner and band 7 was 0.944 at slow
(``make rc-view`` on e419f3d, whose taller links read 0.3% higher on band 7 only because they
lowered the C view). The figures after main's larger tail slice are in the RC view
configuration below.

The two supply straps come to 1.05 ohm (vdd pin to XRDEG) and 0.16 ohm (vss pin to the pair's
sources), 1.21 ohm together against the 1 ohm we aimed at. Of the vdd figure, 0.80 ohm lies in
the resistor's own head, a single slot contact of the rppd PCell 14 um long, which Magic
charges about 2.5 times what the kit's rppd model subtracts for an extracted head (rqrc of 4.5
ohm um, 0.32 ohm at 14 um). Only 0.25 ohm is wiring, so no strap reaches 1 ohm together while
the head stays 14 um wide. A head twice as long (the same 63 ohm drawn 28 um wide and 6.18 um
long) would take about 0.4 ohm off.

RC view configuration
~~~~~~~~~~~~~~~~~~~~~

The C-only extraction leaves out the resistance of wires and vias. A second configuration of
the core extracts the same GDS with wire resistance (the RC view) and runs the loop-gain and
headroom benches on it and on the joined C view side by side, each point in its own ngspice
job from its own operating point. The core's supply current is read
at that operating point in a 0 V source placed in its vdd pin. The RC view keeps each finger
as its own device, so the tail headroom is the least margin over all 280 tail and 88 slice
fingers. Its rows are these:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - corners
   * - loop gain, RC over C view, bands 0 and 7
     - 0.95 to 1.05
     - tt, slow, fast
   * - core supply current, RC over C view, bands 0 and 7
     - 0.97 to 1.03
     - tt, slow, fast
   * - tail headroom on band 7, RC view
     - at least 100 mV
     - slow

The headroom counts only while the tank runs. A view whose loop gain on band 7 is under 1 is
not simulated for it, and a run that has not settled, or whose swing stays under 0.15 V peak
differential, gives no figure. In both cases the row fails.

The RC netlist of the bus layout holds 1014 MOS fingers (629 PMOS, 385 NMOS), 109 rppd
segments, 34 cmims, 9116 wire resistors, 109 Rfloat resistors and 3141 capacitors on 2447
nodes. The C view joins the fingers, so its points take about 1 CPU s each, and the time of
the configuration is spent on the RC view.

Where the time goes
^^^^^^^^^^^^^^^^^^^

ngspice spends most of an RC point factoring the matrix with its default solver (Sparse 1.3).
A loop-gain point of the RC view at slow (band 7, 1601 frequencies) took 312 CPU s, of which
260 s went to the AC sweep (216 s factoring, 135 ms a frequency) and most of the rest to two
operating points of about 24 s, one for the supply current and one inside the AC analysis.
The headroom transient is dominated by factoring as well. Its first 0.6 ns at slow took 785
time points and 1568 iterations in 119 s, of which 80 s was factoring, so the 24 ns run needs
roughly 200 CPU s a nanosecond and about 4800 CPU s in all. That is over the bench's own
limit of 3600 CPU s for the job. We stopped the one run that we started at slow after 25 CPU
minutes, so it gave no figure.

What we changed is exact apart from interpolation:

- The loop-gain points of both views step the AC sweep by 40 MHz (201 frequencies from 6 to
  14 GHz) instead of 5 MHz. Both susceptance crossings and the conductance at them are
  interpolated, and the figures follow the fine sweep to a few parts in 1e5.
- The loop-gain decks save only the four tank nodes and the two sense currents.

We checked the coarse sweep against the fine one at slow on the layout of commit 24a4910:

.. list-table::
   :header-rows: 1

   * - view, band
     - loop gain, 5 MHz
     - loop gain, 40 MHz
     - tank (ohm), 5 MHz
     - tank (ohm), 40 MHz
   * - C, 0
     - 2.35864
     - 2.35863
     - 231.362
     - 231.361
   * - C, 7
     - 2.05689
     - 2.05687
     - 165.971
     - 165.970
   * - RC, 0
     - 1.58300
     - 1.58299
     - 159.517
     - 159.515
   * - RC, 7
     - 1.52784
     - 1.52784
     - 126.974
     - 126.973

The supply currents do not depend on the sweep (RC view, band 7: 3.389593 mA in both). A
coarse sweep on another layout keeps its error this small only while the susceptance is
smooth between steps, so a layout that adds a resonance near the tank's must be checked
against the 1601-point sweep again.

We tried these and did not keep them:

- KLU (``option klu``) runs the RC view's 1601-point sweep in about 10 CPU s instead of 260 s,
  but its operating point converges only through gmin stepping (about 100 CPU s) with 'singular
  matrix' warnings at serial rppd nodes, which the bench rightly takes as a failure, and the
  headroom transient stops at its first time point with 'timestep too small' at an rppd
  terminal. ``option itl1=1000``, ``option rshunt=1e12`` and ``option pivtol=1e-20`` did not
  help.
- A reduced RC view helps little. The least resistor is 1.18 mOhm, so a
  1 mOhm threshold shorts none. Shorting the 169 resistors under 10 mOhm (0.81 ohm of them on
  vdd) and opening the 247 above 1 Mohm brings KLU's operating point to 12 CPU s with the
  supply within 1 ppm, but the warnings stay. With the default solver the same netlist ran the
  first 0.6 ns of the headroom transient in 92 CPU s instead of 119 s, with the same time
  points, which is too little on its own and was not checked further. Under KLU the reduced
  netlist no longer stops at the first time point, but the same 0.6 ns had not finished after
  259 CPU s.
- Each finger still ends on nodes of its own with every resistor under 0.1 ohm shorted, so no
  fingers can be joined at that level. Shorting up to 0.3 ohm would remove 12 of the 1157
  devices by joining them to others.

CPU time of the bench (ngspice only, one thread a job) on a shared machine:

.. list-table::
   :header-rows: 1

   * - corner
     - before, tank dead (s)
     - before, tank running (s)
     - after (s)
   * - tt
     - 317
     - about 620
     - 122
   * - slow, loop gain
     - 369
     - about 620
     - 195
   * - slow, headroom
     - 2350 (RC) plus the C view
     - about 4800 (RC), over its limit
     - not reduced
   * - fast
     - 382
     - about 620
     - 129

The "tank running" column is two RC points at 312 s each, from the point timed above. The
loop-gain part of the configuration now takes about 450 CPU s over the three corners. The RC
headroom transient has not been reduced, so the configuration cannot finish at slow within
its own limits, and the headroom row has no figure.

Figures on the layout of commit 24a4910
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The tt and fast rows come from ``signoff sim signoff/vco_core_rc.toml rc_view --corner tt``
and ``--corner fast`` on commit fa9d9a5. The slow loop-gain rows come from the bench's
loop-gain decks of that commit run one by one (the 40 MHz column above, supply in the same
jobs), and the C view's headroom from the run of the bench before the change that we stopped
in the RC view's headroom.

.. list-table::
   :header-rows: 1

   * - corner
     - view
     - loop gain, band 0
     - loop gain, band 7
     - supply, band 0 (mA)
     - supply, band 7 (mA)
     - tail headroom (mV)
   * - tt
     - C
     - 2.3139
     - 2.1267
     - 2.9812
     - 3.8474
     - not run
   * - tt
     - RC
     - 1.5473
     - 1.5588
     - 2.9647
     - 3.7981
     - not run
   * - slow
     - C
     - 2.3586
     - 2.0569
     - 2.6850
     - 3.4535
     - 114.9
   * - slow
     - RC
     - 1.5830
     - 1.5278
     - 2.6569
     - 3.3896
     - no figure
   * - fast
     - C
     - 2.2249
     - 2.1148
     - 3.2310
     - 4.1770
     - not run
   * - fast
     - RC
     - 1.4759
     - 1.5312
     - 3.2229
     - 4.1349
     - not run

The ratios are these:

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain, band 0
     - loop gain, band 7
     - supply, band 0
     - supply, band 7
   * - tt
     - 0.6687
     - 0.7330
     - 0.9945
     - 0.9872
   * - slow
     - 0.6711
     - 0.7428
     - 0.9895
     - 0.9815
   * - fast
     - 0.6634
     - 0.7241
     - 0.9975
     - 0.9899

The supply rows are met at every corner, and every loop-gain row is missed. The RC view's tank
read 127 to 162 ohm at resonance against 166 to 239 ohm in the C view, and its band 0 sat
about 1 GHz lower (9.26 against 10.31 GHz at tt). Most of that was not the wiring.

Fingers as one instance
^^^^^^^^^^^^^^^^^^^^^^^

The RC view carries each finger as its own kit device with ng = 1, and the kit charges some
terms once an instance: its outer fringe capacitance is CFRW / ng per micron of width, so 56
single-finger devices carry 56 times the fringe of the C view's one 56-finger device. That put
about 160 fF more across the tank in the RC view, at both band 0 and band 7. With every wire
resistor scaled by 0.001 the RC view still read a loop gain of 1.85 at 8.50 GHz on band 7 at
tt, against 2.13 at 9.17 GHz in the C view.

The bench now runs each finger of the RC view as its share of one instance of the group that
the C view joins (same model, length and nets): ng of the whole group, w scaled so that the
finger keeps its width, m its share, and the junction areas and perimeters scaled back by that
share. The two views then differ only in their wiring. RF-mode devices are the exception: the
schematic writes them as copies of a few fingers (the pair as 14 copies of four), and each of
their fingers runs as its share of one copy, so that the RC view carries the same RF gate terms
as the C view. On the same layout at tt
(``signoff sim signoff/vco_core_rc.toml rc_view --corner tt``) the RC view reads 1.9966 at
10.266 GHz on band 0 and 1.8558 at 9.117 GHz on band 7, ratios 0.863 and 0.873, so the
wiring still costs about 13% of the loop gain.

Note that the C view's one device a schematic transistor is itself a choice. The pair is drawn
as four PCells of 14 fingers a side, which the kit would model with 4 fF of outer fringe a
side where the joined device has 1 fF.

The RC view's headroom transient at slow takes about 80 CPU minutes, more than the whole
configuration may take in CI, so the bench runs it only under ``make rc-headroom``
(RC_HEADROOM=1). In CI the row has no figure and stands in the pending list. One run of
``make rc-headroom`` on 5203c63 was stopped after 55 CPU minutes in the RC view's transient,
beside a CI run, so the row has never had a figure.

On the bus layout the tank starts in the RC view at every corner. The figures of run 14
(``.ci/run`` on a clean clone at 5203c63, fingers as one instance, RC headroom not run) are
RC over C view:

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain, band 0, C and RC
     - ratio
     - loop gain, band 7, C and RC
     - ratio
     - supply ratio, band 0 and 7
     - ngspice CPU (s)
   * - tt
     - 2.306, 2.077
     - 0.901
     - 2.122, 1.897
     - 0.894
     - 0.998, 0.990
     - 144
   * - slow
     - 2.354, 2.117
     - 0.899
     - 2.054, 1.831
     - 0.891
     - 0.993, 0.984
     - 272
   * - fast
     - 2.214, 1.993
     - 0.900
     - 2.107, 1.887
     - 0.895
     - 1.001, 0.993
     - 137

The loop-gain rows are missed by about 5% at every corner and the supply rows are met. The RC
view's frequencies now follow the C view's within 0.3% (9.131 against 9.160 GHz on band 7 at
tt). Before the fingers ran as one instance, the same layout read ratios of 0.72 to 0.78 with
band 7 about 0.7 GHz low in the RC view, which was the fringe capacitance above, not the
wiring. Note that the RC view's loop gain on band 7 at slow (1.83) is under the 2 that the C
view must meet there.

Figures on commit 5697773
^^^^^^^^^^^^^^^^^^^^^^^^^

After main's larger tail slice (1.76 mA) and the pair as 14 RF-mode copies, ``make rc-view``
on commit 5697773 (the pair under its straps) gives these figures, RC view over C view:

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain, band 0, C and RC
     - ratio
     - loop gain, band 7, C and RC
     - ratio
     - supply ratio, band 0 and 7
     - ngspice CPU (s)
   * - tt
     - 1.967, 1.901
     - 0.967
     - 2.250, 2.103
     - 0.935
     - 1.008, 0.971
     - 127
   * - slow
     - 2.023, 1.950
     - 0.964
     - 2.192, 2.042
     - 0.931
     - 1.003, 0.966
     - 321
   * - fast
     - 1.871, 1.812
     - 0.969
     - 2.216, 2.075
     - 0.936
     - 1.012, 0.973
     - 144

The band 0 rows are met at every corner. Band 7 is missed, and its supply row at slow, because
the larger slice draws 3% less in the RC view (4.070 against 4.212 mA at slow). Its
degeneration path carries 3.3 ohm from the vdd pin to the slice switch, 11.3 ohm on sslice and
17.6 ohm on rslice (stail 7.0 ohm beside the tail's 63 ohm), in series with the slice's 100 ohm.
Almost all of it is the first resistor of Magic's mesh at each head of XRDS (9.6 and 15.9 ohm),
whose slot contacts Magic counts as one or two cuts, where XRDEG's 14 um heads read 0.8 ohm.
Lengthening the heads' via stacks took 2 ohm off each path. On the layout before the merge, with
the 0.88 mA slice, the band 7 ratio was 0.944 to 0.950 and its supply ratio 0.984 to 0.993. The
band 0 supply ratio is above 1 because the RC view's rppd runs with postsim = 1, which takes
the head resistance that the extraction adds out of the model (rqrc), while Magic's heads on
the degeneration resistors now read less than that. The C view's headroom at slow is 125.0 mV,
and the RC view's was not run.

In the C view the new layout moved band 0 from 9.959 to 9.912 GHz and band 7 from 8.903 to
8.896 GHz at tt (rc_view on d3de85c and c68aa3e, both on d3de85c's schematic), from the pair's
plates and the band switches' links together, so the window's top is about 50 MHz lower for
the same trim. The loopgain bench at slow reads 2.192 at 8.985 GHz against 2.196 at 8.994 GHz
on main.

Failures met
------------

- **The RC view read 0.26 to 0.37 of the C view.** Once the pair ran as RF-mode copies, the
  RC bench still ran every pair finger as its share of one 56-finger instance, which carries one
  RF gate term for the whole half. The bench now runs each RF-mode finger as its share of one of
  the schematic's copies, which gave 0.898 and 0.892 at tt on the bus layout.
- **Wider spines add more capacitance than they save in loss.** TopMetal1 spines widened from
  12 to 20 um over the tank raised the RC loop gain 0.6% on band 0 but moved band 7 down 0.46%
  and lowered the C view 1%; TopMetal2 widened 20 um outwards over the whole tank moved both
  bands down 0.7 to 0.8% and broke the slit rule (30 um). Only the stretch past the pair is
  widened, on TopMetal2, up to 30 um.
- **A taller gate bar costs more than it saves.** Eight contact rows instead of five lowered the
  RC loop gain, because the larger poly bars added tank capacitance (band 0 down 0.7%). The bar
  has five rows.
- **Wider or doubled band links.** 5 um link stacks pushed the cap columns, and with them the
  spines, 2 um apart and lowered both views. Stacks the strip's height, doubled on Metal4, read
  0.3% higher on band 7 only because they lowered the C view, and moved band 0 down 0.6%. The
  links keep 3 um stacks 6 um tall on Metal5 alone.
- **Several labels on a coil pin.** Five labels across the pin lowered the RC loop gain 0.4% at
  slow: Magic takes one of them as the port, off the spine's centre. Each pin has one label at
  the centre of its spine.
- **vdd shorted to tkp.** The TopVia2 array of a TopMetal1 widening ran up under the vdd strap
  at the top edge. Arrays on the spines now stop below the strap.
- **Current density at the vss pin.** After the enable switches grew 1.5 times, the disabled
  core's current into the vss pin crossed a 0.19 um seam between the strap and the pin (0.70 mA
  against 0.60 mA). The pin is 4 um wider, past the seam.
- **The centre-tap capacitor is not under the ct pin.** The 36 um cmim would sit between the
  spines under the pins, where the pair now is, and push the pair and every cap 38 um further
  down both spines, which carry the whole tank current. It stays beside the enable drivers, and
  the ct line crosses under the pair's straps on Metal2 to Metal4 (3.0 ohm from the pin to the
  enable switch, was 2.46). A cap split to fit beside the pin needs a change of XCCT in the
  schematic.
- **A 40 pF cmim breaks MIM.g.** The kit allows 5625 um2 per MIM device, so the filter caps are
  split into cmims of 72.7 um (gate filter, ten) and 72.9 um (varactor bias filter, five) in
  the schematic and in the layout.
- **A serpentine rppd of the wrong length.** The rppd PCell's l is the length of one segment,
  not of the whole resistor. The script divides the schematic's l by the segment count.
- **vdd shorted to vss.** The substrate tie strip beside each cap column ran down past the bank
  and crossed the band inverters' Metal1 supply lines. The strip now stops at the bank.
- **Centre-tap stack on the enable buses.** A via stack from the ct bus to TopMetal1, drawn
  1.4 um tall for the TopMetal1 width, covered the dtail and dummy buses on Metal3. The Metal3
  part of the stack now keeps to the ct bus.
- **Tank wiring.** With spines as wide as the cap columns the extraction gave 124 fF on each
  tank node. With 3 um spines it gives 88 fF, of which 62 fF is to vss, most of it inside the
  pair between drain and source fingers, and 17 fF is between tkp and tkn. The fixed trim is
  sized on the extracted core.
- **Resistor heads under the block above.** The resistors stood at fixed offsets below the
  tail block, which held while they were short. With 63 ohm of degeneration (3.09 um) the
  head of XRDEG reached into the tail block, and the two heads of the 880 ohm reference
  resistor, drawn as two segments, put its vdd stub across its own sref head: LVS found sref,
  stail and sslice on vdd. Each resistor now stands below the block above by its own length,
  and the reference resistor is one segment, so its heads sit at opposite ends.
