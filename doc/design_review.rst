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
     - The varactor bias no longer comes from the centre tap. The filter is 200 kohm with
       40 pF plus the tail gate, and the tail path may take at most a quarter of the
       estimate.
     - project rows ``tail_share_*``
   * - 6
     - A restart error common to all kicks swamps the DC term of the impulse sensitivity,
       which alone sets the 1/f3 region.
     - medium
     - Each phase has an unkicked restart from the same state and kicks of both signs, whose
       half difference is the sensitivity. Restarts load an ngspice snapshot of the settled
       state, because ``.ic`` restarts leave the OSDI models' internal nodes at 0 V.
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
