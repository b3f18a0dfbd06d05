CML buffer, prescaler and converter
===================================

Design
------

The buffer is an AC-coupled NMOS pair (16 um) with 195 ohm rppd loads and
a 1:100 tail of about 3.5 mA. Its gates sit about 0.14 V under vdd so that
the pair keeps some drain headroom at slow, and its 50 fF coupling caps
hold the tank load under 20 fF a side.

Stage 1 (cml_div2_first) is a symmetric master-slave divider with no
tail. The four clock transistors (12 um each) have their gates AC-coupled
through 150 fF and biased through 5 kohm as mirrors of a 1 um reference
diode at 40 uA/um. Track and hold pairs are 6 um, and the loads are rsil
of about 745 ohm. A 160 um switch under the clock transistors opens while
the stage is disabled, and a twin of it sits under the reference diode.

Stages 2 to 4 use cml_div2, DC-coupled CML latches on 1:20 mirrored tails
(0.34 mA a latch at tt, 0.25 mA at slow and 0.44 mA at fast) with 8 um
clock transistors, a 4 um and 4.4 um track pair, a 9 um hold pair and rsil
loads of about 1.25 kohm. The unequal track pair breaks the symmetry of
the netlist. Switches between the tails and the clock pairs open while
disabled. The converter is a mirror-loaded amplifier followed by three
inverters, switched the same way.

The prescaler and the converter run only while en and tm_en are both high.
A NAND gate and an inverter in the prescaler half of the assembly make the
run signal, which drives every switch. The mirror gates stay biased while
the switches are open, so the chain gives steady pclk about 3 ns after en
rises (prescaler_off bench).

The loads are rsil rather than rppd because the latches run short of gain
at fast and of speed at slow. Against tt, rsil moves -3% at slow and +6% at
fast, while rppd moves +9% and -9%, which is the wrong direction on both
counts.

=================  ==========  ====================================
block              iref        supply current at tt
=================  ==========  ====================================
cml_buffer         40 uA       about 3.5 mA
cml_div2_first     40 uA       about 1.9 mA
cml_div2 (each)    20 uA       about 0.7 mA
cml2cmos           20 uA       about 0.5 mA
=================  ==========  ====================================

The prescaler half draws 4.5 mA at tt with the converter, so the dividers
take about 4.0 mA against 3.9 mA in the plan.

The bias branches for these blocks are PMOS of L 2 um with widths trimmed
from the nominal ratio (29 um for 40 uA, 14.5 um for 20 uA). With L 1 um
and the nominal widths the branches ran +9% at tt and +17% at fast, from
the channel-length modulation of the input mirror and of the branches,
whose drains sit far from the PMOS diode at 1.32 V. The trimmed branches
read 0%, -7% and +6% at tt, slow and fast (operating point of the chain).

Test mode timing
----------------

The whole bench raises en at 84 ns and opens the count window at 106 ns,
22 ns later. The datasheet gives a minimum delay of 20 ns from en rising
to tm_window rising, which covers the 20 ns start-up limit of the core.
The prescaler itself is ready within about 3 ns.

Stage margin
------------

The margin of a stage is its real input amplitude over its sensitivity at
the same frequency, both read at the stage's input as a peak differential
voltage. The real input comes from the chain behind the real buffer, fed
by a tank stand-in of 0.3 V peak differential, the smallest swing on any
band and corner, through 80 ohm a side. The sensitivity is the smallest
input at which the stage divides exactly by two with more than 0.1 V out.
For stage 1 it is found by scaling the tank stand-in behind the real
buffer (stage1_margin bench). For stages 2 to 4 it is found with a
trapezoid of 80 ps edges through the driving stage's load resistor, at the
common mode that the chain shows (div_range bench). Every stage is biased
from its own bias-block branch and loaded by its next stage and the
assembly's wire loads.

The margin replaces the buffer's bandwidth row. A bandwidth says nothing
about whether stage 1 divides. The first cut's buffer read 15.7 GHz at
slow against a 17 GHz row, which costs under 1 dB at 11.5 GHz, while the
prescaler failed there because stage 1 needed 352 mV. The margin measures
that failure directly for each stage at both ends of the range. The buffer
keeps a tank-load row (buffer_tank_load, at most 20 fF).

Results
-------

Every figure comes from the schematic with the assembly's estimated wire
loads, at the corner named, from the bench named.

==============================  =======  =======  =======  ==============
figure                          tt       slow     fast     bench
==============================  =======  =======  =======  ==============
divide_ratio (whole, band 4)    16.000   16.000   16.000   whole
count_error (counts)            0.53     0.04     0.08     whole
count_disabled (counts)         0        0        0        whole
power_mw                        13.2     9.4      16.9     whole
startup_ns                      4.1      4.7      4.3      whole
swing_vpk (V)                   0.40     0.35     0.42     whole
div_ratio_low (8.5 GHz)         16.000   15.999   16.001   div_range
div_ratio_high (11.5 GHz)       16.000   no pclk  16.001   div_range
stage1_margin_low               3.08     1.31     3.10     stage1_margin
stage1_margin_high              2.27     1.31     1.55     stage1_margin
stage2_margin_low               8.6      4.4      8.9      div_range
stage2_margin_high              1.28     0.44     1.42     div_range
stage3_margin_low               2.32     1.91     2.45     div_range
stage3_margin_high              1.54     1.24     2.99     div_range
stage4_margin_low               2.02     1.40     2.74     div_range
stage4_margin_high              1.70     1.34     2.29     div_range
prescaler_off_ua                0.77     0.67     1.55     prescaler_off
prescaler_off_active            0        0        0        prescaler_off
prescaler_wake_ns               2.9      3.2      2.8      prescaler_off
buffer_cin_ff                   19.2     19.0     18.6     buffer_band
buffer_swing_vpp (V, 10 GHz)    0.29     0.28     0.25     buffer_band
pclk_duty_pct                   52.4     53.5     51.1     cml2cmos_duty
==============================  =======  =======  =======  ==============

Over six fixed-seed mismatch samples at tt, stage1_margin reads 2.58 to
3.75 at 8.5 GHz and 1.88 to 2.26 at 11.5 GHz, one sample under 2.

CPU time for one corner: whole 400 to 475 s, div_range about 320 to 350 s,
stage1_margin about 50 to 60 s, prescaler_off about 20 s, buffer_band
about 2.5 s and cml2cmos_duty under 1 s.

Failures met
------------

Stage 1 does not regenerate at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The symmetric stage 1 with 560 ohm rppd loads, 8 um track and 10 um hold
pairs needed 0.3 V at 8.5 GHz at fast behind a 150 ohm source, while a
slow corner case needed 0.2 V at 11.5 GHz. At fast the hold pair's gm
times the load was about 1.15, so the balanced state stayed stable with a
small clock. The rppd loads fall 9% at fast and rise 9% at slow, which
takes gain where it is short and speed where it is short. rsil loads move
the other way (+6% at fast, -3% at slow) and fixed the low end at fast
(stage1_margin 2.0 to 9.7 over the trials).

Stage 1 sensitivity window
~~~~~~~~~~~~~~~~~~~~~~~~~~

The sensitivity of stage 1 is a narrow window whose centre moves with
the corner, its load resistor and the load of stage 2. A 17% change of the
load resistor or a change of the stage 2 clock width from 4 to 8 um moved
the window by about 10 to 15% in frequency. The stage 1 margin rows stay
open at slow (1.31 at both ends) and at fast at 11.5 GHz (1.55). Attempts,
each with its stage1_margin figures (low and high end):

- Load resistor swept from 600 to 840 ohm (rsil) with 6 um pairs: 700 ohm
  gave 1.24 and 2.13 at slow and 1.76 and 2.14 at fast, 840 ohm gave 3.87
  and 0.82 at slow.
- 8 um track and hold pairs with 570 ohm: 2.17 and 3.15 at tt, 1.38 and
  1.71 at slow, 1.94 and 1.82 at fast. Its smaller output then failed
  stage 2 at 11.5 GHz at fast in the chain, so it was not kept.
- 50% more current in stage 1 (0.67 um reference diode): 1.34 and 1.12 at
  slow, 0.91 and 4.0 at fast.
- A two-stage buffer (1.2 mA and 2.8 mA) for more clock swing: each stage
  gained under 1 at 11.5 GHz, so the output was no larger than that of one
  stage (0.19 to 0.23 V against 0.21 to 0.25 V at 0.4 V tank swing).
- Narrower clock transistors (8 um at 60 uA/um): the buffer output rose
  only 3% and stage 1 needed more input (0.4 V tank at fast, 8.5 GHz).

Later stages at slow
~~~~~~~~~~~~~~~~~~~~

With 4 um clock transistors and L 0.5 um tails at 0.5 mA, the tail sat
at 44 to 68 mV at slow, deep in triode, and stage 3 divided wrongly at
8.5 GHz. The cause is the stack: the output common mode at slow is about
0.85 V, and the 2.5 um track pair needed a VGS of about 0.75 V, which left
the clock transistor and the tail about 0.1 V together. Wider clock
transistors (8 um), a wider track pair (4 um) and L 0.3 um tails at
2.5 uA/um leave the tail 20 mV out of triode at slow (0.13 V against a
VDSsat of 0.11 V). A 9 um hold
pair brought the low-frequency sensitivity from 0.3 to 0.15 V. With
12 um clock transistors the stages were too slow for stage 3 at tt, and
with 0.4 mA and rppd loads stage 3 followed its input 1:1 at fast.

Stage 2 still fails at 11.5 GHz at slow, where stage 1 gives it only
0.16 V, and it divides by four even with 0.4 V at 5.75 GHz there
(div_range, no pclk at the high end). Attempts, each checked in the chain
at 8.5, 9.8 and 11.5 GHz:

- 0.5 mA a latch with 950 ohm loads: stage 3 failed at 8.5 GHz at slow
  (stage 3 output 0.14 V) and stage 2 gave 47 mV at 11.5 GHz.
- 1 kohm loads at the same current: the 8.5 GHz end failed at slow too.
- 30 uA into stage 2 alone (0.6 mA a latch): stage 2's output rose by 20
  to 45% at every corner, but its tail fell into triode at slow (87 mV
  against 115 mV) and 11.5 GHz still failed there.
- A 12 um hold pair: better at 1 to 3 GHz, but stage 2 failed at 5.75 GHz
  at tt.

The whole circuit divides correctly at band 4 on every corner.

Slow wake-up
~~~~~~~~~~~~

Pulling iref low to disable stage 1 left 0.2 pC on the clock coupling
caps to be recharged from 40 uA, and the stage took about 10 ns to give
50 mV after en rose. Switches under the tails of stages 2 to 4 kicked the
shared mirror gate through 320 um of tail when they closed, and stage 2
stayed stuck for more than 8 ns. Stage 1 now has a source switch with the
clock gates left biased, and stages 2 to 4 and the converter have their
switches between the tail and the clock pair. pclk is steady about 3 ns
after en at every corner.

Activity count on a balanced node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first activity count in prescaler_off took the sign of each disabled
stage's differential output and read 1200 crossings from solver noise on a
node balanced at vdd. A stage now counts as active only when its output
passes 50 mV, or pclk its midpoint.

Bench measures
--------------

A failed ngspice measure keeps its old value, so every measure is preset
to an impossible value and checked before a figure is printed, and the
measures that may fail are listed in the bench's may_fail. The benches
that run several transients in one ngspice process take an operating
point first and fail a run whose AC-coupling bias nodes or mirror gates
start more than 1 mV away from it.
