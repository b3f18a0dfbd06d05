Design review
=============

The plan was reviewed before design by readers who had no part in it, and a second reading
of the plan and the specification followed. Each finding below was worked through by hand
first. The table keeps the failing case, its severity, the fix or the reason for none, and
the run or test that covers it. Figures quoted in the fixes name the run that made them in
the results table of the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The swing was taken with the complementary-pair formula. A current-limited NMOS pair
       gives (2/pi) I R, so 2 mA into 280 ohm is 0.36 V peak differential, and the phase
       noise falls 3 to 4 dB short.
     - high
     - The swing is budgeted as (2/pi) I R at about 0.4 V peak differential with a 0.35 nH
       coil. The tank's parallel resistance measured 150 to 170 ohm on band 7 and about
       twice that on band 0, so the tail was set at 2.8 mA, where band 4 swings about 0.4 V.
     - ``whole.swing_vpk`` at every corner, ``pnoise_top``, ``pnoise_bottom``,
       ``pnoise_mid``
   * - 2
     - With the varactor gate at the tank common mode, the C-V step falls below vtune
       0.1 V, and the codes become spot frequencies.
     - high
     - The varactors are AC-coupled through cap_cmim of five times their peak capacitance.
       Their gates are biased from the bias block by an NMOS diode of the varactors' own
       length under an rppd, so the level tracks their threshold.
     - ``tuning`` at 0.2, 0.6 and 1.0 V for every code at every corner, with
       ``cover_pct`` counting monotonic spans only, and the project row ``band_overlap``
   * - 3
     - The pair's capacitance was missing from the fixed budget, and the loop gain was
       checked at the wrong corner, so the core fails to start at fast on band 7.
     - high
     - The fixed part is a cap_cmim trim that absorbs the pair (280 um a side), so the pair
       can be sized for gm. Start-up is judged on band 7 at slow and fast.
     - project rows ``loop_gain_slow`` (at least 2) and ``loop_gain_fast`` (at least 1.5),
       and ``whole.startup_ns``
   * - 4
     - With the tail drain opened while disabled, the tail sits in triode, and enabling
       pulls the filtered gate down by 40 to 52 mV for tens of microseconds.
     - medium
     - A second PMOS steers the tail current into a diode-connected NMOS dummy while en is
       low, so the tail stays saturated. The tail's gate capacitance is counted in the
       filter. The estimator refuses a settled state whose tail gate is more than 1 mV off.
     - project row ``tail_gate_step``, the ``bias`` bench at every corner, the estimator's
       settle check
   * - 5
     - A 400 kohm filter resistor dominates the tail noise at 100 kHz through the centre tap
       into the varactor bias.
     - medium
     - The varactor bias no longer comes from the centre tap. The filter is 150 kohm with
       79 pF plus the tail gate, and the tail path may take at most a quarter of the
       estimate.
     - project rows ``tail_share_*``
   * - 6
     - A restart error common to all kicks swamps the DC term of the impulse sensitivity,
       which alone sets the 1/f3 region.
     - medium
     - Each phase has an unkicked restart from the same state and kicks of both signs, whose
       half difference is the sensitivity. The kicks are applied one after another in long
       runs that repeat the settle from t = 0, one unkicked and one for each sign, because snapshot restarts lose the state away from 27 C and ``.ic``
       restarts leave the OSDI models' internal nodes at 0 V.
     - the estimator's tests (known phase step, linear tank against Leeson, sign-swapped
       kick, zero kick, truncated and garbled input)
   * - 7
     - With en low or a dead core, stage 1 of the prescaler free-runs near 5 GHz, and the
       counter reads a plausible 40.
     - medium
     - Stage 1 carries a built-in offset so that it stays static without input. Every swing
       or period figure is withheld under 0.15 V peak differential.
     - project rows ``count_disabled`` and ``stage1_static``, ``swing_final``
   * - 8
     - The centre tap takes about 6 ns to charge with 20 pF at 2 mA, not 3 ns.
     - low
     - The centre-tap capacitor is now 2 pF (finding 10).
     - ``whole.startup_ns``
   * - 9
     - The plan's CML buffer into stage 1 at 1.08 V was marked sound. Block runs show the
       buffer and stage 1 tails at 0.05 to 0.15 V at slow, in triode.
     - high
     - Still open, see the prescaler notes.
     - ``div_range`` at slow

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stopped pclk (band 7 on a dead die, or en low) returns the previous good count,
       because nothing clears the count and the synchroniser never sees the window.
     - high
     - tm_rst_n clears the count, the synchroniser and the shift register asynchronously, and
       the tester pulses tm_rst_n before every window.
     - the counter bench's stopped-pclk cases, ``whole.count_disabled`` after a reset
   * - 2
     - Noise on the varactor gate bias moves the frequency directly and no kick sees it. A
       100 kohm gate resistor alone gives about -102 dBc/Hz at 1 MHz.
     - high
     - The estimate has an FM term, the .noise density of the gate common mode times the
       measured sensitivity of frequency to gate bias. The gate resistors are 5 kohm and
       may not exceed 10 kohm. The common gate bias is filtered by 400 kohm and 30 pF.
     - ``share_varactor_gate_*`` printed by each phase-noise bench
   * - 3
     - Phase noise is taken only at the ends of the tuning range, where the varactor gain is
       lowest.
     - medium
     - A third point at band 4 and vtune 0.6 V is held to the same limits.
     - project rows ``phase_noise_1mhz_mid`` and ``phase_noise_100khz_mid``
   * - 4
     - The readout does not say which tm_sclk edge presents the first bit, so a tester can
       read half the count.
     - medium
     - The first rising tm_sclk edge after the window loads the count and presents the MSB,
       later rising edges shift, and the tester samples on falling edges.
     - the counter bench reads every count on falling edges, and so does ``whole``

Found in design
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - With 20 pF at the centre tap, the envelope squegs between 0.51 and 0.64 V with a
       period near 6 ns, and with 6 pF it still swings at about 770 MHz at slow on band 0.
     - high
     - 2 pF at the centre tap, with no series resistor, settles within 12 ns at slow on
       band 0 and is about 4 ohm at 2f0. A damping resistor settled it too but let the tail
       noise through.
     - the estimator's envelope check in every phase-noise bench
   * - 11
     - At 1.08 V the PMOS branch that feeds the varactor gate bias runs out of headroom
       near 0.95 V, so the C-V step moves down at slow.
     - medium
     - Still open.
     - ``tuning`` at slow
   * - 12
     - The tank settles in one of two amplitude states, 0.35 to 0.5 V or 0.65 to 0.8 V peak
       differential, depending on its history.
     - high
     - Still open.
     - ``tuning`` prints each code's swing

Review of the first cut
-----------------------

The first cut was read as netlists and re-simulated block by block at tt, slow and fast. The
revised plan was then read once more against the specification. Each row below names the run
or test that now covers the finding, and the figures quoted are in the notes of the block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tuning bench ran its eight codes with alter and run in one ngspice process, and
       a later code started from a false operating point (tail drain above vdd, filtered gate
       at 0.24 V), which the notes read as a second amplitude state.
     - high
     - One ngspice job per code, each checking the tail gate, the varactor gate filter, the
       tail drain and the centre tap at t = 0 against the operating point within 1 mV, with
       1 ps steps. The loop-gain bench reads both of its states from one operating point.
     - ``tuning`` (``cover_pct``, ``band_overlap``), ``tests/test_tuning_run.py``
   * - R2
     - The detector bench read its hold node 3 to 4 ns after the start, about 40 ns before it
       settled, and swept a common mode that the coupling caps remove.
     - high
     - Read from 50 to 55 ns, no common-mode sweep, a zero-swing point and points down to
       0.15 V, the replica with three sinks, the line refitted once at tt.
     - ``detector_line``, ``detector_mismatch``, the dead-tank rows,
       ``tests/test_detector_line.py``
   * - R3
     - Snapshot restarts lose the settled state away from 27 C, so no phase-noise figure
       existed at slow and fast.
     - high
     - The kicks are applied one after another in long transients that repeat the settle
       from t = 0, with the 0.2% restart check kept on every stretch.
     - the phase-noise rows at slow and fast
   * - R4
     - Estimator tests that could not fail (absolute tolerance of 1e-12), noisy devices that
       no group claimed, stationary sources read before oscillation, and a centre-tap
       reading shorter than the varactor gates' recovery.
     - high
     - Comparisons in dB, every noisy device claimed once or ignored with a reason, sources
       at the settled mean bias, a noise-only probe device against an independent term, and
       a check that the DC term holds with a window twice as long.
     - ``tests/test_pnoise_*.py``, the estimator's refusal checks
   * - R5
     - The enable PMOS, with its bulk on vdd, left the tail 56 mV out of triode at slow.
     - high
     - The enable PMOS and its twin sit in their own n-well on the tail drain.
     - project row ``tail_headroom`` at every corner
   * - R6
     - The band step was only 10 to 15% short of the varactor span.
     - medium
     - A 27 fF band step with about 30% overlap, the fixed trim set on the extracted core.
     - ``tuning_cover``, ``band_overlap``
   * - R7
     - The prescaler did not divide at slow and fast, and div_range fed each stage from an
       ideal source without its wire loads.
     - high
     - A symmetric stage 1, later stages sized for their own frequency, div_range fed by the
       real buffer with the assembly's loads and the bias block's mirrors. A margin row for
       each stage replaces the buffer's bandwidth row, because the bandwidth says nothing
       about whether the next stage toggles.
     - ``div_range``, the stage margin rows, ``stage1_margin`` with mismatch
   * - R8
     - A disabled core was counted (62 to 121), and a dead enabled core let the prescaler
       free-run at plausible counts.
     - high
     - The prescaler and converter run only while en and tm_en are both high, and the
       tester reads the detector, whose dead-tank threshold sits below the smallest live
       swing.
     - ``count_disabled``, the disabled prescaler's current, the dead-tank rows
   * - R9
     - The tail path (reference and filter resistor) took 85% of the estimate at 100 kHz on
       band 0.
     - medium
     - A four times larger reference, more degeneration and a 79 pF filter.
     - the tail-share rows at bands 0, 4 and 7
   * - R10
     - Several size comments did not hold (degeneration, tail gate capacitance, leakage of
       the precharge resistor, stage 1 gate widths, detector load).
     - low
     - Each comment now gives the measured value.
     - reading of the cells
   * - P1
     - The band plan might be too narrow once the cmim moves 10% at the corners.
     - high (claimed)
     - Kept as a check: the tuning bench runs every corner on the extracted core.
     - ``tuning_low``, ``tuning_high``
   * - P2
     - A switch in triode would expose the tail drain to the centre tap, and 3 pF or more
       there squegged on the first cut.
     - high
     - The switch stays in saturation while the core runs. Slow and fast band 0 were run for
       40 ns at 1 ps steps and held their envelope.
     - ``headroom``, the estimator's envelope check
   * - P3
     - Varactor gate resistors of 20 kohm alone give about -103.8 dBc/Hz at 1 MHz.
     - high
     - The gate resistors stay at 5 kohm behind the common filter.
     - the FM term of every phase-noise bench
   * - P4
     - Band 7 at slow swings under the detector's range.
     - medium
     - The detector is characterised down to 0.15 V, with its dead-tank threshold below.
     - the dead-tank rows
   * - P5
     - The prescaler's bias wakes 25 to 30 ns after en when its mirror gates are pulled down.
     - medium
     - The mirror gates stay biased and switches open the tails, so the chain runs about
       3 ns after en. The whole bench opens its window 22 ns after en.
     - ``prescaler_off``, ``whole``

Review of the drawn core
------------------------

With every locked row met on the extracted core, the drawn core and the specification as built
were read again in four parts (core and tail noise, prescaler and buffer, benches and
estimator, layout and extraction), each re-simulated on a copy outside CI. Findings D3, D4, D6
and D7 are taken up after the core is rebuilt, and the rows that they name stay in the pending
list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With signoff's RC extraction of the drawn core, 0.6 um Metal4 lines from pins at the
       bottom-left corner and single vias leave the core dead (loop gain 0.25 at tt against
       1.90 on the C view, supply current 2.15 against 3.81 mA), and the lines carry three
       times the kit's current density.
     - critical
     - vdd and vss pins at the top edge beside the coil's pins, wide TopMetal spines and pair
       buses, via arrays on every stack that carries milliamps or tank current, the trim plates
       joined across the axis, a guard ring around the pair, and then the pair redrawn under
       its own straps with the band switches in mirrored halves. Pins to the caps now 25 to
       95 mOhm a side, to the pair's drains 0.15 ohm. The RC view reads 0.96 to 0.97 of the C
       view's loop gain on band 0, met, and about 0.94 on band 7, still open.
     - ``em_violations`` and the planted fault ``vss_strap_narrow`` in the core's configuration;
       the RC view's configuration (loop gain and supply current against the C view, tail
       headroom at slow)
   * - D2
     - The 1 um varactors ran on the quasi-static card. With the RF card their Q is 1.1 to
       3.4 at 10 GHz, and no bench saw the loss of any device at the carrier.
     - high
     - Every device at the carrier now runs in the kit's RF mode in every bench: the pair as
       14 copies of four fingers, the 0.25 um varactor slices, the band switch halves, the
       buffer's pair, the detector's followers and stage 1's clock pairs. The tail slice was
       doubled to 1.76 mA and the enable switches widened to 1400 um, so the C view reads a
       loop gain of 2.13 at slow on band 7 with all of these losses in.
     - ``loop_gain_slow`` and ``loop_gain_fast``; ``make varactor-q``, ``make tank-loss``;
       the design notes (Pair, tail slice and trim in RF mode, Varactor slices). The
       phase-noise estimates still run the quasi-static cards (``carrier_devices`` in the
       pending list), and the bias bench, where the core is disabled, runs them too
   * - D3
     - The estimator reads a stationary source's DC term at the carrier, so the enable
       switch's noise, which rises with frequency, reads 15 dB high.
     - medium
     - For the next change: the DC term from the density at the offset.
     - Open, in the pending list under the tail-share rows
   * - D4
     - The estimator's tests pass with a lost source, a dropped group and a halved FM gain.
     - high
     - For the next change: cases with two groups, two sources and two devices, and an FM case.
     - Open
   * - D5
     - The tuning gain falls to 4 to 36 MHz/V at the ends of vtune, and adjacent bands barely
       overlap where the gain is at least 350 MHz/V.
     - high
     - Not fixed. Two slices of the 0.25 um varactor at levels 0.27 V apart held the gain in
       range from vtune 0.3 to 0.7 V (0.6 V at slow), but at slow the upper level, capped by
       vdd, put band 4's gain at vtune 0.6 V at 223 MHz/V against kvco_band4's 350 (CI run 22),
       so both slices now sit on one level again. An inversion-mode step sits a threshold under
       its gate, so 0.3 to 0.9 V needs another device or a level above vdd.
     - The rows ``kvco_low``, ``kvco_high`` and ``usable_cover`` in the pending list; the
       datasheet's tuning plot shows the gain against vtune
   * - D6
     - Stage 2 of the prescaler leaves about 6% of speed at slow.
     - medium
     - For the next change: stage 2 in a cell of its own with a lighter hold pair, and a chain
       row.
     - Open, in the pending list under the stage margin and prescaler rows
   * - D7
     - The tail path still holds 43 to 67% of the 100 kHz estimate on band 0.
     - medium
     - For the next change: a bypass of the filter resistor while the bias settles, with the
       larger filter.
     - Open, in the pending list under the tail-share rows
   * - S1
     - The enable switches' n-well (0.23 to 0.30 pF on the tail drain) was in no view.
     - medium
     - Open. signoff's LVS refuses an ideal capacitor in the schematic and the kit has no
       n-well junction device, so it belongs in the joined extraction, which does not add it
       yet. The n-well now stops at the switches' gates (1875 um2).
     - The row ``enable_nwell_cap`` in the pending list
   * - S2
     - The filter capacitors put tgate on their bottom plates, 462 fF to the substrate.
     - low
     - tgate on the top plate of every filter capacitor.
     - LVS of the core; the layout notes
   * - S3
     - Channel lines ran past their last connection and coupled vgf to band0 and vtune.
     - low
     - Each channel line ends at its last connection.
     - The layout notes; the C view's couplings
   * - S4
     - The band switches were not mirrored about the tank's axis.
     - low
     - Each switch is two halves mirrored about the axis.
     - LVS of the core; the layout notes
   * - S5
     - The datasheet's output swing at outp and outn is not the measured one.
     - low
     - For the next change.
     - Open
   * - S6
     - The delay from tm_en to the window is not measured.
     - low
     - For the next change.
     - Open
   * - S7
     - The 'tool:' row on wide-line spacing did not say which case the kit's deck misses.
     - low
     - The row says that the deck catches a wide line beside a narrow one and misses two wide
       lines close together.
     - The pending list and the layout notes
   * - S8
     - The test count at slow on band 0 at vtune 1.0 is inside its limit by quantisation
       alone.
     - low
     - None in the design. A count over a 64 ns window is within one count of 64 ns over 16
       periods by the synchroniser's design, and the row reads that error.
     - ``test_count``
   * - S9
     - The datasheet gave the dead-tank reading over mismatch beyond the ten samples run, and
       the README 16 kick phases where 8 are kicked and interpolated.
     - low
     - Both sentences say what was run.
     - The datasheet's test mode; the README's results
