CML buffer, prescaler divider and converter: failures met
=========================================================

The buffer is an AC-coupled NMOS pair with rppd loads and a 3.0 mA tail.
The prescaler is a chain of DC-coupled master-slave dividers built from
CML latches on mirrored tails. Stage 1 is its own cell (cml_div2_first,
2.0 mA from a 40 uA iref), and stages 2 to 4 use cml_div2 (1.0 mA each
from 20 uA). The converter is a mirror-loaded amplifier followed by three
inverters. The failures below were met in transient and AC runs of the
block benches, and each section gives the cause and what was done about
it.

Buffer gain is capped by the input capacitance
----------------------------------------------

The first buffer (24 um pair, 37 fF coupling caps) loaded the tank with
21 fF a side. The kit's lv NMOS has a gate-drain capacitance of about
0.6 fF/um, half of its total gate capacitance, so the pair has an fT of
only about 47 GHz at 55 uA/um with overlap counted. With the tank load
held near 11 fF, the transconductance seen from the tank cannot exceed
about 2 pi fT times that capacitance, and the 17 GHz bandwidth into
20 fF and a divider input limits the load to about 280 ohm. We sized the
pair at 12 um behind 19 fF, which gives -5.1 dB at 10 GHz. With the
present tank (0.25 V peak a side) it gives 0.25 V single-ended peak to
peak at typical instead of 0.4 V. This is not fixed.

A symmetric divider stays balanced
----------------------------------

With equal devices on both sides, the divider stayed at its balanced
operating point through the whole transient even with a clock, because
ngspice devices are silent and nothing breaks the symmetry. The built-in
offset of the master track pair (5.6u against 4u in stage 1, 3.5u against
2.5u in stages 2 to 4) now breaks it. The static bench also
applies a 100 ps, 40 mV tank step at 1 ns, so that a balanced operating
point cannot pass for a static divider.

Three stacked devices do not fit at the slow corner
---------------------------------------------------

At 1.08 V, ss and -20 C, the data pair needs 0.75 to 0.8 V of VGS at a
useful current density, and the load drop takes another 0.2 V. The tail
nodes then sit at 0.05 to 0.1 V, the tails run in triode and the
latches lose current. We tried an AC-coupled clock into mirror-biased
clock transistors with grounded sources, which removes one level. That
divider works only near twice its self-oscillation frequency and passes
the clock through at low input frequencies, so stages 2 to 4 failed, and
we went back to the DC-coupled cell. This is not fixed. The slow corner
gives no pclk at 8.5 or 11.5 GHz, and the fast corner divides wrongly,
with the present cells.

Hold strength against top frequency
-----------------------------------

A latch with a 4 um hold pair and 1.1 kohm loads has a hold loop gain of
about 1.3. Stage 1 then divides up to 11.5 GHz at typical, but stage 2
passes its clock through instead of dividing. With a 5 um hold pair and
1.25 kohm loads, every stage divides statically down to 1 GHz, but
stage 1 stops near 9 GHz. cml_div2 keeps the stronger latch for
stages 2 to 4, and stage 1 moved to its own cell with 2.0 mA.

The offset does not stop free-running at typical and fast
---------------------------------------------------------

The unequal track pair (2.5 um against 3.5 um, about 50 mV) keeps stage 1
static at the slow corner only. At typical and fast it free-runs near
4 GHz with a silent tank (159 and 168 crossings in 20 ns). Skewing the
slave's clock pair toward hold as well (6 um against 4 um) still gave
140 crossings, so that change was dropped. Stage 1 now carries the
offset in its clock pairs instead (below).

Converter idle current
----------------------

The first converter pulled its amplifier output low while disabled and
drew 150 uA. The disabled dividers hold their outputs at vdd, so both
input transistors were on and carried current from the mirror diode into
the pull-down. The output is now pulled up instead, and a third inverter
keeps pclk at 0. The idle current of the four dividers and the converter
is 9.5 uA at typical and 25.6 uA at fast.

Stage 1 needs its own cell
--------------------------

The tank now gives 0.25 to 0.4 V peak a side, and the benches drive the
buffer with the lower figure (0.25 V peak a side at 0.55 V common mode,
80 ohm). Stage 1 was given 1 mA a latch, a 5.6u/4u track pair and 8u hold
pairs. At 610 ohm loads it divides at 8.5 and 11.5 GHz at typical, but its
output at 8.5 GHz is only 0.24 V peak to peak, and stage 2 then free-runs
near 2.8 GHz instead of dividing. The same cell at half current does not
toggle as stage 2 at all, so the stage 1 sizing cannot serve the whole
chain and stages 2 to 4 keep the earlier cml_div2 with its 1.25 kohm loads.
Stages 3 and 4 free-run at 16 and 12 uA, so all three run from 20 uA.

The stage 1 tails are twice as wide as before at the same ratio (5 uA/um),
because the buffer output sits near 0.83 V at typical and the tail node
then reaches only 0.08 V.

A steering offset holds stage 1, but costs speed
------------------------------------------------

The clock pairs of stage 1 are now unequal (8u on clkp, 4u on clkn). With no
clock the master tracks and the slave holds, so the ring is open. The static
bench gives 0 crossings with this offset at every corner. The offset and
the load fight each other. At 780 ohm loads the chain divides by 16 at
11.5 GHz at typical, but stage 1 free-runs near 4.2 GHz with a silent tank,
with a 1.3:1 and with a 2:1 clock pair. At 690 ohm and 2:1 the stage is
static, but its output at 11.5 GHz falls to 0.13 V peak to peak and
stage 2 free-runs. The cell keeps 690 ohm and 2:1, because a dead core must
never give a count. This is not fixed. Stage 2 needs to divide from about
0.13 V peak to peak at 5.75 GHz, or stage 1 needs more swing without more
loop gain.

AC-coupled clock pairs were tried in stage 1 with the offset made by the
gate bias resistors. The coupling cap divides against two clock gates, so
the gates saw about half the buffer swing, and an offset large enough to
hold the stage (about 100 mV) was then larger than the clock. A two-level
latch with clocked tails had the same problem. Both were dropped.

Results
-------

Figures of the present cut, with a 0.25 V peak tank a side.

========================  ========  ========  ========
figure                    tt        slow      fast
========================  ========  ========  ========
div_static_toggles        0         0         0
div_ratio_low (8.5 GHz)   15.999    no pclk   4.469
div_ratio_high (11.5 GHz) 7.883     no pclk   no pclk
buffer_swing_vpp (V)      0.254     0.270     0.214
buffer_bw_ghz             15.5      14.0      17.2
buffer_cin_ff             11.3      11.7      10.7
pclk_duty_pct             52.4      53.7      51.0
prescaler_off_ua          13.7      15.4      33.7
========================  ========  ========  ========

The buffer was not changed and still gives about half the architecture's
0.4 V. It has no 2x margin over what stage 2 and 3 of the chain need, and
the slow corner still fails at both ends of the range.

Bench measures
--------------

A failed ngspice measure keeps its old value, so every measure is preset
to an impossible value and checked before a figure is printed. Vectors
made with let before a tran belong to an older plot and cannot be read
after it, so the benches compute their thresholds after each run. This
ngspice build has neither sgn nor sum, so the crossing count uses a
normalised sign and the mean.
