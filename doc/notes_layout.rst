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
  The coil's three pins (tkp, tkn, ct) are on TopMetal1 at the top edge.
- The cross-coupled pair is one row of eight units, ABBAABBA, with a dummy at each end and a
  substrate tie row above. The drains and cross-coupled gates drop on Metal2 to two Metal3
  buses, which climb to the tank spines.
- Each side has a column of caps under a narrow TopMetal1 spine: the fixed trim, the varactor
  coupling cap and the seven band caps. The band switches sit on the axis, one strip a unit,
  with their bias resistors on either side and a substrate tie beside each switch. The
  varactors lie across the axis below the trim, mirrored.
- Vertical Metal3 trunks beside the strips carry vss, vtune, vgf, the band bits and their
  inverses. The band inverters sit under their own trunks.
- Below the tank are the enable drivers, the enable and steering switches in their own n-well
  on the tail drain, the steering dummy, the centre-tap cap, and the tail block: eight tail
  units around the reference in three rows of three, with the band-2 slice below them.
- A channel of Metal4 lines on the left joins the lower blocks and carries the ports to the
  bottom edge. The resistors, the 79 pF gate filter (ten cmims) and the varactor bias filter
  (five) are at the bottom.

Checks
------

``signoff/vco_core.toml`` (kind analog) holds the core alone: the kit's DRC deck, Magic and
netgen LVS, C-only extraction, and one row on the extracted core (loop gain on band 7 with the
coil). Two of the kit's rules are measured by ``layout/rules.py`` as well, because the deck as
signoff runs it does not enforce them:

- LU.b is written as "every part of an N+ area within 20 um of a tie", but the deck passes an
  area when any part of it is within reach (``not_interacting`` on the grown ties). With the
  pair's tie row left out (planted fault ``pair_tie_missing``), the deck still passes and our
  measure finds 63.6 um2 of the pair beyond reach.
- The wide-line spaces (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) are checked by the deck as the
  separation of a layer from its own wide part, which KLayout skips. A test layout with 0.5 um
  Metal1 and Metal2 lines 0.19 and 0.22 um apart, and two 11 um Metal1 plates 0.4 um apart,
  passed the deck. Our measure checks each wide part against every other line of its layer.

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
twin share an n-well of 2361 um2 (277 um of edge) on the tail drain, and its junction to the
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

Failures met
------------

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
