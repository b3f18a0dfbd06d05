Peak detector
=============

The detector gives the tester a DC level that follows the tank swing. Each tank node drives
the gate of an 8 um sg13_lv_nmos follower through 100 fF of cap_cmim, and the gates are
biased through 50 kohm of rppd from the ``idet`` line. The two followers share one 10 uA
sink and a 0.5 pF hold capacitor on ``det_out``, so the output follows the higher side of
the tank. A replica with the same coupling, bias and followers, but with its inputs on vss,
drives ``det_ref`` with three sinks of the rectifier's size. The tester reads
``det_out - det_ref``, and each output carries 1 pF outside the block.

The detector loads each tank node with 12.9 fF and 42 kohm at 10 GHz, the same at 0.15, 0.3
and 0.8 V peak differential (detector bench stimulus, tt, 150 ns run, schematic). It draws
50 uA in all: 10 uA in the bias diode, 10 uA in the rectifier and 30 uA in the replica.

Readout
-------

The line below is fitted once at tt (``make detector-fit``), weighted by one over the level so
that the fit balances the relative error that the row judges. It is typed into the post
script of the detector bench.

========================  ===========================================
quantity                  value
========================  ===========================================
slope                     0.3344 V per V peak differential
offset                    -0.20 mV
dead-tank threshold       50 mV on ``det_out - det_ref``
========================  ===========================================

A reading under 50 mV means that the tank is not oscillating. With the bias swept by 10%, a
silent tank reads at most 45.9 mV and a swing of 0.15 V peak differential at least 54.9 mV
over the three corners and the ten mismatch samples at tt, so the threshold sits below the
smallest live swing (about 0.25 V on band 7 at slow).

Results
-------

Every figure comes from the detector bench on the schematic. The bench drives the detector
from two 10 GHz sources behind 80 ohm a side, sweeps the bias line over 9, 10 and 11 uA and
the swing over 0, 0.15, 0.2 and 0.3 to 0.8 V peak differential, and reads the average of
``det_out - det_ref`` from 50 to 55 ns.

======================================  ========  ========  ========  =====================
figure                                  tt        slow      fast      10 samples at tt
======================================  ========  ========  ========  =====================
line error, 0.3 to 0.8 V (%)            0.95      2.77      2.05      6.3 at worst
reading with no swing (mV, highest)     39.4      34.3      45.9      45.6 at worst
reading at 0.15 V (mV, lowest)          58.1      55.5      61.9      54.9 at worst
CPU time of one corner (s)              125       135       135       125 each
======================================  ========  ========  ========  =====================

The reading settles within the window. Read at 150 ns instead of 50 ns at tt, the level at
0.15, 0.3 and 0.8 V moved by -0.016%, -0.028% and -0.037%. Every point starts from its own
operating point, and the bench prints the offset of the hold nodes, follower gates and bias
diode at t = 0 from their DC values, which the post script refuses above 1 mV (0.5 uV at tt).

With the planted replica slip (one replica sink instead of three) the line error is 38.8% at
tt, the silent tank reads 0 mV and 0.15 V reads 19.5 mV.

Failures met
------------

- **Follower with 50 uA sinks bent at the low end.** It read 15% below a least-squares line
  at 0.3 V. Sinks of 10 uA and 8 um followers, with the line weighted by one over the level,
  brought the bend inside the budget.
- **The bench read a transient.** The hold node charges in steps of about 5 to 6 ns per nVt
  and needs about 40 ns to settle, but the first bench read at 3 to 4 ns. At tt and 0.3 V it
  read 35.7 mV against 61.6 mV settled, and since the charging speed moves with the corner,
  the line read 18% off at slow and fast. The bench now reads from 50 to 55 ns and refuses a
  point whose level still moves between 45 to 50 ns and 50 to 55 ns.
- **Repeated points.** The input is AC-coupled, so the first bench's common-mode sweep gave
  36 repeated points of 54. The common-mode sweep is gone, and the zero-swing and low-swing
  points took its place.
- **Conduction loss rising with absolute temperature.** Settled, a replica with one sink still
  gave 11.4% at slow and 10.0% at fast, because the followers' conduction loss at the peaks
  grows with nVt. Three sinks in the replica put nVt ln 3 into the reference, which tracks the
  loss, and the error fell to 2.8% at slow and 2.1% at fast. The sinks are three repeated
  instances, so each draws its own mismatch.
