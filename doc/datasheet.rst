oditankvco datasheet
====================

oditankvco is a 10 GHz LC voltage-controlled oscillator hard macro on IHP SG13G2 for the
clock-synthesis PLL of an optical-link transceiver. A cross-coupled NMOS pair drives a tank
of a centre-tapped coil, AC-coupled MOS varactors and a 3-bit switched capacitor bank, fed
through the coil's centre tap from a filtered PMOS tail. A CML buffer drives the PLL's
divider. For production test, a prescaler of four CML dividers and a counter give the
frequency as a serial count over a 64 ns window, and a peak detector with a matched replica
gives the tank's amplitude.

Every figure below names its run and its view. The runs are listed in the design notes
(section "Runs behind these figures"): run 23 is the last run of CI on a clean clone, in which
the core is the extracted layout (C only) and every other block its schematic. Every device
that carries the carrier runs in the kit's RF mode there, with its channel, gate and bulk
loss, except in the phase-noise estimates, which still run the quasi-static cards. Phase noise
is an estimate: ngspice has no periodic noise analysis, so it combines an impulse sensitivity
from charge kicks with .noise densities at the sampled bias.

Ports
-----

=================  =========  ==============================================================
port               direction  description
=================  =========  ==============================================================
vdd, vss           supply     1.2 V nominal
ibias              input      50 uA sourced into the pin, the macro's only bias reference
en                 input      CMOS level, high steers the tail current into the tank
vtune              input      0.2 to 1.0 V from the PLL's loop filter, frequency rises with it
band[2:0]          input      static CMOS levels, code 0 is the highest band, code 7 the lowest
outp, outn         output     CML, about 0.4 V peak to peak single-ended, to the PLL's divider
tm_en              input      high powers the prescaler and converter and releases the counter
tm_rst_n           input      active-low asynchronous clear of the counter
tm_window          input      count window from the tester, asynchronous to the tank
tm_sclk            input      tester's shift clock
tm_sdo             output     serial count, MSB first
det_out, det_ref   output     detector and replica, the tester reads their difference
=================  =========  ==============================================================

Operating conditions
--------------------

=======================  =============================  ===================================
condition                range                          note
=======================  =============================  ===================================
supply                   1.08 to 1.32 V                 1.2 V nominal
temperature              -20 to 100 C
ibias                    50 uA
vtune                    0.2 to 1.0 V                   tuning gain above 200 MHz/V only
                                                        from about 0.35 to 0.75 V
outp, outn load          one CML divider input, 20 fF
det_out, det_ref load    1 pF each
=======================  =============================  ===================================

The corners are tt (typical models, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, resistors,
capacitors and bipolars at their worst case) and fast (ff, 1.32 V, 100 C, best case).

Electrical characteristics
--------------------------

Minimum and maximum are over tt, slow and fast, and the typical value is tt. Views: X is the
extracted core with the other blocks from their schematics, S the schematics alone, M the
Verilog-A model fitted to X at the same corner.

=======================================  ======  ======  ======  ======  ======================  ============================
parameter                                min     typ     max     unit    limit                   bench, run, view
=======================================  ======  ======  ======  ======  ======================  ============================
frequency, band 4, vtune 0.6 V, from en  9.861   9.881   9.935   GHz     9.6 to 10.4 at tt       whole, 23, X
lowest frequency over codes and vtune    9.145   9.276   9.402   GHz     at most 9.6             tuning, 23, X
highest frequency over codes and vtune   10.758  10.802  10.834  GHz     at least 10.4           tuning, 23, X
smallest overlap of adjacent bands       95.7    124.0   124.0   MHz     above 0                 tuning, 23, X
smallest step between bands              137.9   152.2   167.8   MHz     at least 100            band_plan, 23, X
tuning gain, band 4, vtune 0.6 V         410     865     865     MHz/V   350 to 1050             model, 23, M
phase noise at 1 MHz, band 0             -110.8  -110.2  -107.7  dBc/Hz  at most -102            pnoise_top, 23, X, est.
phase noise at 1 MHz, band 7             -112.8  -112.2  -109.8  dBc/Hz  at most -102            pnoise_bottom, 23, X, est.
phase noise at 1 MHz, band 4, fast       \-      \-      -108.6  dBc/Hz  at most -102            pnoise_mid, 23, X, est.
phase noise at 100 kHz, band 0           -89.2   -87.7   -83.9   dBc/Hz  at most -80             pnoise_top, 23, X, est.
phase noise at 100 kHz, band 7           -91.6   -89.4   -85.9   dBc/Hz  at most -80             pnoise_bottom, 23, X, est.
phase noise at 100 kHz, band 4, fast     \-      \-      -83.5   dBc/Hz  at most -80             pnoise_mid, 23, X, est.
start-up, en to 90% of the swing         2.32    2.53    2.61    ns      at most 20 at slow      whole, 23, X
swing, band 4 (peak differential)        0.544   0.590   0.590   V       at least 0.15           whole, 23, X
supply power while oscillating           11.3    15.6    19.8    mW      at most 24 at tt        whole, 23, X
loop gain, band 7                        2.14    \-      2.14            2 at slow, 1.5 at fast  loopgain, 23, X
tail headroom, band 7                    115     293     475     mV      at least 100            headroom, 23, X
tail gate step in 30 ns after en         0.68    0.74    0.86    mV      at most 1               whole, 23, X
tail gate settling from power-up         50.3    65.9    86.0    us      at most 100             bias, 23, X (QS cards)
tank over pclk frequency                 16.00   16.00   16.00           15.98 to 16.02          whole, 23, X
count error, 64 ns window                0.26    0.52    0.52    counts  at most 1               whole, 23, X
count with en low                        0       0       0       counts  0                       whole, 23, X
detector line error                      0.98    0.98    2.66    %       at most 10              detector, 23, S
detector, dead tank                      34.5    39.5    46.0    mV      at most 50              detector, 23, S
detector, smallest live swing            55.5    58.0    61.8    mV      at least 50             detector, 23, S
pclk duty cycle                          51.1    52.4    53.5    %       45 to 55                cml2cmos_duty, 23, S
buffer load on the tank                  18.7    19.4    19.4    fF      at most 20              buffer_band, 23, S
prescaler current with tm_en low         0.68    0.77    1.55    uA      at most 20              prescaler_off, 23, S
stage 1 margin at 8.5 GHz                1.17    2.79    2.80            at least 2 (not met)    stage1_margin, 23, S
stage 1 margin at 11.5 GHz               1.18    1.93    1.93            at least 2 (not met)    stage1_margin, 23, S
model frequency error off the fit        0.088   0.225   0.353   %       at most 1               model, 23, M
=======================================  ======  ======  ======  ======  ======================  ============================

Phase noise (est.) is an estimate, band 0 at vtune 1.0 V, band 7 at 0.2 V and band 4 at
0.6 V. CI runs band 4 at fast only, its worst corner; its tt and slow figures have not been run
on this core (make pnoise-mid). The loop gain is read at slow and fast only, where its limits
stand. Power is that of the transistor blocks; the counter is RTL here. The detector's,
prescaler's and converter's figures are from their schematics (S). The bias bench runs the
quasi-static cards, since the core is disabled there. The stage 1 margins are not met at slow
(signoff/pending), and at slow the prescaler's stage 2 does not divide at 11.5 GHz, above the
tank's highest frequency at that corner (10.76 GHz).

Tuning
------

The tank tunes 9.14 to 10.83 GHz over the corners in eight overlapping bands (tuning bench,
run 23, X). Each band covers 240 to 390 MHz over vtune 0.2 to 1.0 V, and the curve is an S:
both varactor slices step together, so the tuning gain peaks near 0.55 to 0.6 V (0.45 V at
slow) at 720 to 1320 MHz/V, above the PLL's 1050 on the upper bands, and falls to a few MHz/V
(slow) to tens of MHz/V at 1.0 V (model sweep, run 24, M, doc/model_sweep.csv). A gain held
within 350 to 1050 MHz/V from 0.3 to 0.9 V is not met (signoff/pending, kvco_low, kvco_high,
usable_cover).

.. image:: plots/tuning.png

Phase noise
-----------

The plot gives the estimate against offset at the worst corner (band 4 at fast, run 23, X),
with each source's share. The pair and the coil set the 1/f\ :sup:`2` region. The tail path
(filter resistor, reference, tail and enable switch) holds 21% of the estimate at 1 MHz and
62% at 100 kHz there, over the specification's 25% share (signoff/pending).

.. image:: plots/phase_noise.png

Start-up
--------

After en rises, the centre tap charges in about 1 ns and the oscillation grows from the
tank's own noise to 90% of its final swing in 2.61 ns at slow (whole bench, run 23, X). The
core's tail is never switched off, so its filtered gate moves by under 1 mV at enable.
The plot comes from a short run of its own at slow (run 24, X), the macro from enable with a
tank noise source of its own, which reaches 90% of 0.545 V in 2.40 ns.

.. image:: plots/startup.png

Test mode
---------

With en and tm_en high, the prescaler divides the buffer's output by 16 (pclk, about
625 MHz) and the counter counts pclk edges over the tester's window. The count is
64 ns x f0 / 16, about 40, so one count is 250 MHz of tank frequency; a longer window gives
a finer count up to its saturation at 127. A core that is enabled but dead lets the
prescaler free-run, so the tester also reads the detector.

==  ==========================================================================================
    tester sequence
==  ==========================================================================================
1   Power up with ibias applied and wait 100 us for the tail's filtered gate to settle.
2   Set band[2:0] and vtune, raise en and tm_en.
3   Pulse tm_rst_n low for at least 1 ns, with tm_window and tm_sclk low, and release it at
    least 1 ns before tm_window rises.
4   Raise tm_window at least 20 ns after en and hold it high for 64 ns.
5   Keep tm_sclk low until at least 20 ns after tm_window falls.
6   Give seven tm_sclk pulses and sample tm_sdo on each falling edge, MSB first.
7   Read det_out - det_ref: under 50 mV is a dead tank, whatever the count.
==  ==========================================================================================

=================================================  ===========  ==========================
readout timing                                     value        source
=================================================  ===========  ==========================
en rising to tm_window rising                      20 ns min    start-up limit, whole bench
tm_rst_n low                                       1 ns min     whole bench
tm_window falling to first tm_sclk rising          20 ns min    counter notes
tm_sclk period                                     40 ns min    counter's flow constraints
tm_sdo valid after tm_sclk rising                  10 ns max    counter's flow constraints
dead-tank threshold on det_out - det_ref           50 mV        detector rows
=================================================  ===========  ==========================

The first rising tm_sclk edge after the window loads the count and presents its MSB on
tm_sdo, each later rising edge shifts out the next bit, and zeros follow the LSB. A count of
40 reads 0101000. tm_rst_n clears the count, the synchroniser and the shift register without
a clock, so a stopped pclk reads 0. With en or tm_en low the prescaler draws no current and
the count is 0. The whole bench reads out faster than this table (2 ns tm_sclk periods, 6 ns
after the window), which the zero-delay counter model in its co-simulation allows.

The detector's output difference is a line in the tank's peak swing. A dead tank reads at
most 46.0 mV at tt, slow and fast, and at most 42.9 mV over the ten mismatch samples at tt;
the smallest live swing reads at least 55.5 mV at those corners and at least 51.4 mV over
those samples (detector bench, run 23, S; the plot is run 25's, which read the same). The
dead-tank reading over mismatch rests on those ten samples alone.

.. image:: plots/detector.png

Power by block
--------------

Supply power at the operating point with en and tm_en high, band 4 at vtune 0.6 V
(``make power-split``, run 7, X for the core and S for the rest). The counter is RTL here;
the flow's vectorless estimate for it is 0.6 to 1.0 mW.

=============================  ========  ========  ========
block (mW)                     tt        slow      fast
=============================  ========  ========  ========
core (tail, slice, reference)  4.62      3.73      5.51
buffer                         4.16      2.65      5.38
prescaler and converter        5.14      3.55      6.93
bias                           0.34      0.29      0.40
detector                       0.05      0.04      0.06
total                          14.31     10.25     18.28
=============================  ========  ========  ========

The whole bench reads 15.6 mW at tt while oscillating (run 23, X), against 24 mW allowed. The
table above is run 7's, on the core before its 1.76 mA tail slice, and has not been run again
on today's core.

Verilog-A model
---------------

model/oditankvco.va models the tank for PLL-level runs: its capacitance follows the fitted
tuning curve of each band code, and a limiting negative conductance sets the swing. Its
parameters for each corner are in model/params, fitted by the model bench to transistor runs
of the extracted core. Against transistors at vtune points outside the fit it is within
0.225%, 0.088% and 0.353% at tt, slow and fast (run 23, M against X). Its swing is one
figure for all codes and may be up to 40% off; use it for frequency only.

Drawn core
----------

.. image:: vco_core_layout.png

What is not met
---------------

These rows of signoff/pending stand open at this release (run 23):

- Tail path's share of the phase noise at 100 kHz (bands 0, 7 and 4): 25% allowed, 35.8% at
  tt and up to 64.6% at fast (pnoise runs, run 23, X). The phase noise itself meets its limits
  at every corner.
- Prescaler margins, against 2: stage 1 reaches 1.17 and 1.18 at slow at 8.5 and 11.5 GHz;
  stages 2 to 4 reach 0.40 to 1.42 at slow and 1.22 to 1.69 at tt at 11.5 GHz, and stages 3
  and 4 1.89 and 1.40 at 8.5 GHz at slow; four of six mismatch samples of stage 1 read under 2 at 11.5 GHz (1.60 at least).
  At slow the prescaler divides 11.5 GHz by 14.2; the tank itself stays between 9.14 and
  10.83 GHz, where the prescaler divides by 16 at every corner (div_range, whole bench,
  run 23, S).
- The tuning gain: 350 to 1050 MHz/V over vtune 0.3 to 0.9 V on every band is not met (the
  gain peaks at 720 to 1320 MHz/V near 0.55 V and falls to a few MHz/V at 0.9 to 1.0 V).
- The RC view of the core reads 0.934 to 0.941 of the C view's loop gain on band 7 (0.95
  asked by the project), and its tail headroom at slow is not run in CI.
- signoff's DRC does not measure the latch-up tie reach (LU.b) or the wide-line spacing rules
  as the kit states them; the project's own measures of both pass on the drawn core.
