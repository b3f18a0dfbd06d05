Phase-noise estimator
=====================

ngspice has no periodic noise analysis, and its devices are silent in a transient. The
``pnoise`` package therefore estimates phase noise from two separate kinds of run and
prints the result as an estimate. Impulse sensitivity comes from charge kicks applied one
after another to the settled oscillator in a long transient. Noise densities come from
``.noise`` at the bias that each source sees. The two are combined by the Hajimiri-Lee formulas.

Method
------

Settle
~~~~~~

The oscillator starts from its DC operating point. A triangular current pulse of charge
``sqrt(k T C)`` (the rms thermal charge of the start node) kicks it into oscillation, so no
initial condition is larger than noise. The transient stops at ``settle.time_ns``. The state
is refused, and no figure is printed, when any of these holds:

- the cycle amplitude of the differential tank voltage moves by more than
  ``settle.envelope_tolerance`` over the saved window,
- the tail gate, averaged over the last cycle, is more than ``settle.tail_gate_tolerance_mv``
  from its operating-point value,
- the swing is under 0.15 V peak differential,
- single periods in the window spread by more than 1e-3 of their mean.

Phase zero is a rising zero crossing of ``v(tkp) - v(tkn)``. The kicks are applied at the
phases ``2 pi k / N`` for ``k = 0 .. N-1`` with N = 8 (``kick.phases``), and the pair's bias
is sampled at M = 16 phases (``noise.phases``, a multiple of N). The settle also gives the mean of the
centre tap over the last cycle, which the small-signal runs below are held at.

Sensitivity
~~~~~~~~~~~

The kicks are applied one after another in one long transient that repeats the settle from
t = 0 and carries on. Three such runs share every kick time, so their time steps match up to
the first kick: one unkicked, one with every kick of charge ``+q`` and one with every kick of
``-q``. Each kick is a triangle of ``kick.width_periods`` of a period (under T/50) with

.. math::

   q = f_\mathrm{kick} \, C_\mathrm{node} \, V_\mathrm{peak}

where ``V_peak`` is the node's own peak swing and ``C_node`` is given in the point file or
measured as ``Im(Y)/omega`` from an AC run at five times the oscillation frequency. A kick
at phase k is placed k/N of a period after a rising crossing of the settle,
extrapolated by whole periods, and the estimate is refused when a kick lands more than a
quarter of a phase step off its phase in any of the three runs.

A tank-node kick moves the phase by about 2e-3 rad, and a kicked run keeps that phase, so
each later kick of the run lands off its nominal phase by the sum of the earlier responses.
Each run is therefore read at the phases where its own kicks landed, taken from its own last
rising crossing at least a quarter period before each kick, and every response is moved back
to its nominal phase by trigonometric interpolation over the N kicks of its node. The two
signs are then compared at the same phases. The same interpolation carries ``h`` from the N
kicked phases to the M noise phases, which holds while ``h`` has no harmonic above N/2. Read
at 16 kicked phases, the harmonics above the fourth stayed under 1.6% of the largest one at
the tank node and under 1.3% at the centre tap (pnoise_mid, fast, extracted core at 03ce4ad). A kick node with ``counter = true`` gets a kick of the
opposite sign at the same phase after each of its kicks, which holds the run within the
square of the kick at the cost of a longer train. The point files use no counter kicks.

Each node's kicks follow one another, so that the centre-tap readings are not mixed with
the much larger tank-node tails. The kicked runs part from the unkicked one a little more
with every kick, so the small centre-tap responses are read first, after one tank-node kick
and its counter that lead in unread, and the tank node comes last.

The phase of each kicked run against the unkicked one is read at every zero crossing. After
a kick it settles as

.. math::

   \phi(t) = A + C \, e^{-t/\tau}

where tau is the recovery of the varactor gates (5 kohm against about 0.76 pF, so 3 to
4 ns), and the tails of all earlier kicks fold into C. A and C are fitted over the stretch
from ``kick.recover_ns`` after each kick up to the next kick, tau is fitted once to both
kicked runs, and the kick's own response is the step of A across it. The sensitivity is

.. math::

   h(\theta) = \frac{\Delta\phi_+(\theta) - \Delta\phi_-(\theta)}{2 q} \quad \mathrm{[rad/C]}

Subtracting the unkicked run cancels the error common to both signs, which matters because
the DC term of ``h`` alone sets the 1/f\ :sup:`3` region and is near zero in a balanced
tank. The estimate is refused when

- ``|dphi+ + dphi-|`` at any phase exceeds ``kick.sign_tolerance`` (1%) of the node's largest
  response ``|dphi+ - dphi-|/2``, which shows that the kick is linear,
- the DC term of ``h`` fitted over the first half of each stretch differs from the one fitted
  over the whole stretch by more than ``kick.window_tolerance`` of the rms of ``h``, which
  shows that the reading holds with a window twice as long,
- the swing of the unkicked run between any two kicks, or of a kicked run before its first
  kick or after its last, is more than ``kick.restart_tolerance`` (0.2%) off the settled
  swing.

We kick the first tank node and the centre tap. The second tank node follows from symmetry,
``h_tkn(theta) = h_tkp(theta + pi)``, which assumes a symmetric core. A differential source
between the tank nodes sees ``h_diff = h_tkp - h_tkn``.

Noise densities
~~~~~~~~~~~~~~~

Each device of the cross-coupled pair is rebuilt alone, with its four terminals held by DC
sources at the voltages that the settled transient shows at each of the M phases. Its
noise peaks sharply once a cycle, which is why it is sampled more finely than the kicks. Its model and every
instance parameter (``w``, ``l``, ``ng``, ``rfmode`` and the junction areas that an
extraction adds) are copied from its instance line in the netlist that the runs include, so
the ``.noise`` runs see the device that the transient runs. Under signoff that netlist holds
the extracted core, and the estimate stops with an error when the instance differs from the
schematic cell in model, terminals or any parameter that the schematic gives (``rfmode`` and
``m`` are compared with the kit's defaults of 0 and 1 where either side omits them). The
point file names the instance only, and a ``model``, ``w``, ``l``, ``ng`` or ``rfmode`` key
there is refused. ``python3 -m pnoise POINTFILE --devices`` prints the device lines and stops. Its drain current noise is read through a 0 V source and a
current-controlled voltage source, at 100 kHz, 1 MHz and the white frequency (the
oscillation frequency unless ``noise.white_hz`` is given).

Stationary sources come from one ``.noise`` of the whole fragment for each sensed port, at
the settled mean bias. The centre tap falls by about 80 mV once the core oscillates (band 4,
tt), so a noiseless DC current into it, found by regula falsi on operating points, puts it at
its settled mean in every small-signal run. That current starves the pair, which is counted
from its own runs above, while the tail, the enable switch and the loads see their running
bias. Each run writes its operating point, and the estimate is refused when the centre tap
sits more than 1 mV from its settled mean. The estimator adds a short, held at the settled
mean, across the sensed port and reads the Norton current through it.

- ``sense = "diff"`` shorts the two tank nodes. Tank losses (coil, band bank, varactors)
  enter with their white part only. At low offsets the short carries a series loss as
  ``v/(j omega L)``, which is no tank current there.
- ``sense = "ct"`` (or any kicked node) shorts that node to ground. The tail path enters
  here with both its white and its flicker part.

ngspice lists the contribution of every device, OSDI devices included, when ``.noise`` is
given a summary interval (``pts_per_summary = 1``). Each contribution vector
``onoise_<device>`` is assigned to the named source whose instance patterns match it. Every
device with a non-zero contribution in any stationary run must be claimed exactly once: by a
source of a stationary group, by the ``instance`` of a device counted at the phases, or by an
``[[ignore]]`` entry that gives its reason. An unclaimed noisy device, a device claimed
twice and a pattern that matches no noisy device each end the run with an error. An ignored
entry is left out of the sum, and its share is printed as ``ignored_<name>_<offset>_pct``.

Combination
~~~~~~~~~~~

For each source with sensitivity ``h`` and one-sided density ``S`` in A\ :sup:`2`/Hz at the
N phases, at offset ``df`` with ``dw = 2 pi df``:

.. math::

   L_\mathrm{white} = \frac{\overline{h^2 S_\mathrm{white}}}{2\,\Delta\omega^2}, \qquad
   L_\mathrm{flicker} = \frac{\left(\overline{h \sqrt{S(\Delta f) - S_\mathrm{white}}}\right)^2}
   {2\,\Delta\omega^2}

The bar is the mean over the phases, and a negative excess is taken as zero. For a linear
tank with R, L and C in parallel kicked at the tank node, ``h_rms^2 = 1/(2 (C V)^2)`` and
the sum reduces to Leeson's form with F = 1:

.. math::

   L = \frac{k T}{R\, C^2 V^2 \Delta\omega^2}

Low-frequency noise on the varactor gates moves the frequency directly, and no kick sees it.
Its term is

.. math::

   L_\mathrm{fm} = \frac{K^2 S_v(\Delta f)}{2\,\Delta f^2}

where ``S_v`` is the density of the common mode of the gate nodes from ``.noise`` of the
fragment at its operating point, and ``K`` is the slope of frequency against that common
mode. K is measured from two further settles with the gate bias moved by plus and minus
``fm.step_mv``. The knob is either a DC current into each gate node, sized from two operating
points to give the step, or a named voltage source. The gate level in each settle is
measured, not assumed.

Phase noise at each offset is the sum over all sources, in dBc/Hz. Each source's share is
printed, and the tail-path share is the sum over the groups marked ``tail_path``.

Running
-------

As a command bench, ``python3 -m pnoise POINTFILE`` reads ``SIGNOFF_HEADER``,
``SIGNOFF_NETLIST``, ``SIGNOFF_DIR`` and ``SPICE_USERINIT_DIR``, and runs from the project
root. By hand, it builds the header for ``--corner`` (tt, slow or fast) from the kit's
``cornerMOSlv.lib``, ``cornerRES.lib`` and ``cornerCAP.lib`` sections, includes
``cells/NAME.spice`` for each entry of ``cells``, copies the kit's ``.spiceinit`` into every
run folder and sets ``PDK=ihp-sg13g2``. Each ngspice run is single-threaded, in its own
folder under ``SIGNOFF_DIR/pnoise`` (or ``--folder``), at most two at a time. ``runs.tsv`` in
that folder lists the CPU time of every run.

The output on stdout is one line saying that the figures are an estimate, followed by:

=================================  ===========================================
figure                             meaning
=================================  ===========================================
``pn_1mhz_dbc``                    phase noise at 1 MHz, dBc/Hz
``pn_100khz_dbc``                  phase noise at 100 kHz, dBc/Hz
``freq_ghz``                       settled frequency
``swing_vpk_diff``                 settled differential peak swing, V
``share_<source>_1mhz_pct``        share of each source at 1 MHz, %
``share_<source>_100khz_pct``      share of each source at 100 kHz, %
``share_tail_path_1mhz_pct``       sum of the tail-path sources at 1 MHz, %
``share_tail_path_100khz_pct``     sum of the tail-path sources at 100 kHz, %
``ignored_<name>_1mhz_pct``        share that an ignored entry would add, %
``ignored_<name>_100khz_pct``      the same at 100 kHz, %
=================================  ===========================================

The tail-path shares are printed only when a group is marked ``tail_path``, so a point file
that forgets the tail path fails the row instead of passing it with zero. Diagnostics go to
stderr. Any missing, truncated or garbled input, and any refusal above, ends the run with
exit code 1 and no figure.

Point file
----------

A point file is TOML and describes one tuning point. ``tests/cases/pnoise_standin.toml`` is
a complete example. Node names are lower case and use ngspice's flattened form
(``xcore.tgate``). Every source in the fragment must be DC, because every run starts again
from t = 0.

=====================================  =========================================================
key                                    meaning
=====================================  =========================================================
``fragment``                           SPICE lines with instances and DC sources, no analysis and
                                       no ``.end``. Relative ``.include`` paths and ``$ROOT`` are
                                       taken from the project root.
``cells``                              cells to include from ``cells/`` when ``SIGNOFF_NETLIST``
                                       is not set
``tank.nodes``                         the two tank nodes, first one kicked
``tank.centre_tap``                    centre-tap node
``tank.tail_gate``                     node held to its operating point in the settled state
``settle.time_ns``                     length of the settle
``settle.window_ns``                   saved end of the settle for the checks (1.5)
``settle.max_step_ps``                 largest time step of the settle and of every restart (1.0)
``settle.start_capacitance_ff``        capacitance for the start kick ``sqrt(kTC)``
``settle.start_node``                  start kick node (first tank node)
``settle.envelope_tolerance``          allowed envelope movement (1e-3)
``settle.tail_gate_tolerance_mv``      allowed tail gate offset (1.0)
``kick.phases``                        number of kicked phases, even (16)
``kick.fraction``                      kick charge over ``C V_peak`` (1e-2)
``kick.width_periods``                 kick width in periods, under 0.02 (0.015)
``kick.wait_ns``                       extra time from the settled instant to the first kick (0.1)
``kick.recover_ns``                    time from a kick to the start of its fitted stretch (2.0)
``kick.measure_periods``               sets the kick spacing, ``recover + measure`` plus the
                                       kick and a quarter period (10)
``kick.sign_tolerance``                allowed disagreement of the two signs (0.01)
``kick.window_tolerance``              allowed change of the DC term between half and whole
                                       stretches, over the rms of ``h`` (0.05)
``kick.restart_tolerance``             allowed swing change in the kick runs (2e-3)
``[[kick.node]]``                      ``name``, optional ``capacitance_ff``, ``fraction`` (the
                                       kick's) and ``counter`` (false); the first is the first
                                       tank node, then for example the centre tap
``[[device]]``                         ``name``, ``instance`` (its flattened path, which is also
                                       its pattern in the stationary runs), terminals ``d``,
                                       ``g``, ``s``, ``b`` and ``isf`` (a kicked node, the second
                                       tank node or ``diff``)
``[[stationary]]``                     ``sense`` (``diff`` or a kicked node), ``tail_path``, and
                                       ``sources``, a table of source name to instance patterns
                                       (``xcore.xu*``)
``[[ignore]]``                         ``name``, ``sense``, ``instances`` and ``reason``: noisy
                                       devices left out of the sum, whose share is printed
``[[fm]]``                             ``name``, ``nodes`` (one or two), ``step_mv`` (10) and an
                                       optional ``source`` to move instead of a DC current
``noise.white_hz``                     frequency of the white densities (the oscillation
                                       frequency)
``noise.phases``                       phases of the pair's bias for ``.noise``, a multiple of
                                       ``kick.phases`` (``kick.phases``)
``simulation.options``                 ``.option`` line of every run (``method=gear reltol=1e-4``)
``simulation.cards``                   ``as drawn``, or ``quasi-static`` to drop every ``rfmode=1``
                                       from the runs' netlists and from the schematic that the
                                       devices are compared with (``as drawn``)
=====================================  =========================================================

The values in brackets are the defaults. Source names become the names of the share
figures, so they must be single words (``tail``, ``filter``, ``coil``).

Tests
-----

The tests run the linear tank of ``tests/cases/linear_tank.spice`` (ideal L, C and R, a
noiseless tanh conductance, noise from R alone) through the whole path, and check the kicked
sensitivity against ``cos(theta) / (2 C V)``, the closed form for that tank. At tt it gives
-108.81 dBc/Hz at 1 MHz against -108.76 from Leeson's form with F = 1, in 12 s of CPU.

``tests/cases/probe_device.spice`` adds a 1 um sg13_lv_nmos across the same tank whose noise
peaks at one phase. The test samples the settled waveform with its own crossings, runs
``.noise`` on the device at those 16 biases in its own deck, weights the densities with the
closed-form sensitivity and compares the estimator's term for that device in dB. They agree
within 0.02 dB at 1 MHz and 100 kHz, against a limit of 0.3 dB. The same case with kicks at
8 phases and the probe's bias at 16 agrees within 0.015 dB.
``tests/cases/split_tank.spice`` splits the tank loss over two resistors. With one of them
listed the estimate stops with an unclaimed device, and with both it matches the single
resistor within 0.05 dB.

Each of these changes was made once on a copy of the estimator, and the tests were run:

================================================  =============================================
change                                            result
================================================  =============================================
device density doubled                            probe term +3.03 dB at 1 MHz and 100 kHz,
                                                  2 tests fail
bias sampled a quarter period late                bias-sample test fails, and the probe case
                                                  stops with kicks 1.58 rad off their phase
FM gain halved where it is measured               FM gain test fails in both signs
FM gain halved in the modulation term             modulation term test fails (2e-12 against
                                                  8e-12)
cyclostationary weighting replaced by             weighting test fails
``mean(h^2) mean(S)``
================================================  =============================================

Results
-------

Kick trains without counter kicks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Dropping the counter kicks at the tank node cut each kick train from 50 kicks to 34
(pnoise_top at slow, 231 ns to 168 ns). We checked the change in run 11 at one corner of each point file
against commit aa10231, the last one with counter kicks. Both were run on the extracted core
with ``signoff sim signoff/oditankvco.toml BENCH --corner CORNER`` after ``make extract``,
one after the other on the same machine. The runs after the change were made at b4d5185,
which also reads the pair from the extracted core with its junction areas.

=====================  ==============  ==============  ==============  ==============
point file, corner     1 MHz before    1 MHz after     100 kHz before  100 kHz after
                       (dBc/Hz)        (dBc/Hz)        (dBc/Hz)        (dBc/Hz)
=====================  ==============  ==============  ==============  ==============
pnoise_top, slow       -110.886        -110.908        -89.273         -89.282
pnoise_mid, fast       -106.656        -106.654        -81.404         -81.400
pnoise_bottom, fast    -109.201        -109.204        -86.355         -86.354
=====================  ==============  ==============  ==============  ==============

=====================  ============  ============  ============  ============  ==========  ==========
point file, corner     sign check,   sign check,   sign check,   sign check,   CPU (s)     CPU (s)
                       tank before   tank after    ct before     ct after      before      after
=====================  ============  ============  ============  ============  ==========  ==========
pnoise_top, slow       0.27%         0.32%         0.51%         0.49%         977         727
pnoise_mid, fast       0.63%         0.24%         0.66%         0.59%         1038        738
pnoise_bottom, fast    0.44%         0.17%         0.26%         0.07%         953         761
=====================  ============  ============  ============  ============  ==========  ==========

Every estimate moved by 0.022 dB or less, inside the 0.1 dB that we allowed, and every sign
check stayed under its 1%. The CPU time is the estimator's sum over its ngspice runs. It fell
by 20 to 29%, and that of the three kick runs together by 24 to 33%. The pair's own terms
moved by at most 0.034 dB (pnoise_mid, 100 kHz, where the pair holds 10% of the estimate),
which includes the junction areas of the extracted pair in the ``.noise`` runs.

CPU time in CI
~~~~~~~~~~~~~~

Run 11 also ran every other phase-noise bench that CI runs, after the change, and the two
benches that the planted faults replica_slip and varactor_finger_slip rerun at tt, each with
its fault's patch applied. The CPU time here is that of the whole ``signoff sim`` command
(user and system), which adds 5 to 7 s to the estimator's own sum.

=================  ======  ==============  ==============  ========
bench              corner  1 MHz (dBc/Hz)  100 kHz         CPU (s)
                                           (dBc/Hz)
=================  ======  ==============  ==============  ========
pnoise_top         tt      -110.197        -87.355         755
pnoise_top         slow    -110.908        -89.282         732
pnoise_top         fast    -107.439        -83.325         714
pnoise_bottom      tt      -111.139        -89.923         750
pnoise_bottom      slow    -110.710        -89.606         796
pnoise_bottom      fast    -109.204        -86.353         767
pnoise_mid         fast    -106.654        -81.400         743
=================  ======  ==============  ==============  ========

The seven estimates took 5258 s (87.6 CPU minutes) in all, and every sign check stayed
under 0.6%. Both fault copies failed as intended:

==========================  ===========================  =====================  ========
fault                       bench at tt                  row, figure            CPU (s)
==========================  ===========================  =====================  ========
replica_slip                detector                     detector_line_tt,      89
                                                         38.8%
varactor_finger_slip        ``make extract``, then       kvco_band4_tt,         149
                            model                        78.1 MHz/V
==========================  ===========================  =====================  ========

In run 8 the seven estimates took 107 CPU minutes. Scaled by the ratio measured above on one
day (the three estimates after the change took 0.75 of the CPU time of those before), they
would take about 80, which saves about 27 CPU minutes. Rerunning the two faults at tt alone
instead of at three corners saves about another 8 (4.0 CPU minutes at tt, if slow and fast
take about as long). From run 10's 205 CPU minutes we therefore expect a CI run of about
170 CPU minutes, under the aim of 180. Note that the machine's speed moves such totals by 5
to 20% from day to day (the estimates before the change took 953 to 1038 s here against 886
to 953 s in run 8), so the margin must be confirmed by a full ``.ci/run``.

Fewer kicked phases and a shorter settle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three point files now settle for 20 ns instead of 30 and kick at 8 phases instead of 16,
while the pair's bias is still sampled at 16. Each kick train falls from 34 kicks to 18
(pnoise_bottom at slow, 179.2 ns to 100.2 ns).

A settle saved from 5 ns shows how far 20 ns is from 30 ns on band 7 at slow, the slowest of
the seven estimates to settle (pnoise_bottom, extracted core at d3de85c). The swing is within
4.0e-4 of its value at 30 ns and the frequency within 1.1e-5, the envelope moves by 1.5e-4
over the saved window against the 1e-3 allowed, and the tail gate sits where it sits at
30 ns. On band 4 at fast the swing is within 4e-5.

We checked the change on the extracted core at 03ce4ad, the last one whose estimates pass
at fast (see below), one run after the other on the same machine with
``signoff sim signoff/oditankvco.toml BENCH --corner CORNER``. Band 4 at fast has the least
margin of the seven estimates, and band 7 at slow settles slowest. The machine was also
running other jobs, so the CPU times are inflated by about the same factor before and after.

=====================  ====================  ==================  ==============  ==============  ========
point file, corner     1 MHz (dBc/Hz)        100 kHz (dBc/Hz)    tail path,      tail path,      CPU (s)
                       before, after         before, after       1 MHz (%)       100 kHz (%)     before,
                                                                                                 after
=====================  ====================  ==================  ==============  ==============  ========
pnoise_mid, fast       -106.837, -106.825    -81.676, -81.683    13.49, 13.45    35.56, 35.62    754, 421
pnoise_bottom, slow    -110.669, -110.673    -89.555, -89.569    1.25, 1.25      1.33, 1.34      809, 421
=====================  ====================  ==================  ==============  ==============  ========

Every estimate moved by 0.015 dB or less, inside the 0.1 dB that we allow, no share moved by
more than 0.09 of a percentage point, and the sign checks stayed under 0.5% (0.72% before).
Read at 16 kicked phases before the change, the sensitivity's harmonics above the fourth
stay under 1.2% of its largest one at both nodes.

Stretches of 12 periods instead of 20 after each kick were tried first, with the same settle
and phases. On band 4 at fast they moved the estimate by 0.011 dB, but on band 7 at slow by
-0.16 dB at 1 MHz and -0.39 dB at 100 kHz: the phase's recovery time, fitted once to both
kicked runs, stopped at its 10 ns limit against 4.1 ns with the longer stretches. Refitting
the runs of the estimate before the change over 12-period stretches gave -0.10 and -0.14 dB,
and reading every other kick of those runs gave 0.000 and -0.005 dB. The stretches stay at
20 periods.

With the pair as 56 RF-mode copies (d3de85c), pnoise_mid and pnoise_top at fast are refused
before and after the change: the two kick signs at the tank node disagree by 6.0% and 8.2%
of the largest response before it, and by 10.8% for pnoise_mid after it. The phase of each
kicked run against the unkicked one jumps by about 2e-5 rad from one crossing to the next,
where the sign check allows 1.6e-5 rad at the tank node, and the fitted recovery time falls
to 1.45 ns. With the sign check lifted, pnoise_mid at fast reads -106.14 and -80.16 dBc/Hz.
The CPU time of pnoise_mid at fast fell from 900 s to 544 s with the change. A run with
reltol 1e-5 instead of 1e-4 took 1118 s and was still refused (8.0%), so the jumps are not
the integration tolerance. With the pair as 14 four-finger copies and the buffer, detector
and stage 1 inputs in RF mode (e3ad5c1) the same estimate is refused at 3.3% and took 793 s
on a machine loaded with other jobs (load average 8 to 13 on 8 cores). On that core
pnoise_bottom at slow is refused too, before the change (1.8% at the tank node, 9.4% at the
centre tap) and after it (1.2% and 9.5%). With both checks lifted it reads -110.964 and
-88.990 dBc/Hz before and -110.951 and -88.954 after, its tail-path shares move by 0.01
percentage point, and it took 1042 s of CPU against 1722 s with the machine as loaded.

Failures met
------------

- Restarting with ``.ic`` and ``uic`` failed on the kit's devices. The OSDI models keep
  internal nodes (``#gp`` behind the gate resistance, ``#si``, ``#noi``) that take no
  initial condition and start at 0 V. In the first femtoseconds the reference diode's gate
  charge came out of its own node, the supply carried 27 A, and the filtered tail gate moved
  by 9 mV with a time constant of microseconds. The resumed swing was 11% off.
- Restarts from an ngspice snapshot (``snsave`` at the settled instant, ``snload`` and
  ``resume``) held the state at 27 C only. After ``snload`` the kit's OSDI devices are
  evaluated at 27 C whatever ``.temp`` says, so pnoise_top at slow came back with its swing
  5.3% off and pnoise_bottom 3.0% off, and typical models at -20 C 1.8% off. We now repeat
  the settle from t = 0 in each of three kick runs and apply the kicks one after another in
  that run, which costs two settles more and holds the state at every temperature.
- After ``snload`` the kick corners were not time steps, and the two signs disagreed by
  12%. The kick runs now share every PWL corner from t = 0, so their steps match up to the
  first kick.
- A cell file edited while an estimate runs could reach only some of its runs. Fragment
  includes are inlined, and the listed cells are copied into the run folder when the
  estimate starts.
- ``SIGNOFF_HEADER`` holds the path of a header file, not its text, and ``SIGNOFF_SEED`` can
  be empty. The header is read from the file, and the seed falls back to 1 when the header
  sets none.
- ``stop when`` makes ngspice print "tran simulation interrupted", which the log filter
  took as a failure. The filter looks for "interrupted due to error".
- The differential short of the stationary run made the matrix singular with ideal
  inductors, since a voltage source closed a loop of inductors. A 1 mohm resistor in series
  with the short removes the loop, and its own noise is never assigned to a source.
- ``write FILE all`` names vectors ``v(node)`` and ``i(device)`` and leaves blank lines
  between points. The reader maps them to ``node`` and ``device#branch`` and skips the blank
  lines.
- The machine's environment sets ``PDK`` to another kit, so the kit's ``.spiceinit`` loaded
  no OSDI model. Runs by hand now set ``PDK=ihp-sg13g2`` in their own environment.
- On the stand-in the tail gate was refused at 1.1 mV. The centre tap falls by about 100 mV
  when the oscillation starts, and the tail's gate-drain capacitance carries that into the
  20 pF filter. The refusal is the intended behaviour, and the rig's filter was raised to
  100 pF.
- AC-coupled varactor gates move at start-up and come back through their bias resistor and
  filter slowly (tens of nanoseconds to microseconds). The offset of each gate node from its
  operating point is reported on stderr but does not refuse the state. The FM gain uses the
  gate levels measured in its two settles.
- Read over fixed windows, the phase after a centre-tap kick kept moving: the DC term of its
  sensitivity grew by 33% between windows ending 2.1 and 4.2 ns after the kick (pnoise_mid,
  tt). Part of that was the varactor gates, which take back the common-mode step through
  5 kohm in 3.2 ns, and part was the tail of the tank-node kick just before, whose common-mode
  half reaches the gates too. We now fit the settling of the phase over the stretch after
  each kick, with the tails of earlier kicks folded in, run each node's kicks together, and
  check the result against a fit over half of each stretch. At that point the DC term moves
  by 0.2% of the rms between the two.
- The two kick signs at the centre tap disagreed by 1.2% on band 4 at tt. The centre tap
  swings about 8 mV, so a kick of 1e-2 of its own charge moved the phase by only 1.7e-5 rad,
  and the tank-node tails were mixed into its readings. With the fit and a kick of 5e-2 of
  its charge (1.1e-15 C at tt, under the tank node's 1.4e-15 C) the signs agree within the
  1%, see the results above.
- At slow on band 0 the envelope rings for about 2 ns after a kick, and a fit that began at
  1.2 ns drew its time constant out to the 100 ns limit, which made it a straight line
  extrapolated far past the data. The DC term then moved by 31% of the rms between half and
  whole stretches. The fit now begins 2 ns after the kick and its time constant stops at
  10 ns.
- At slow on band 0 the second-order part of the response, which the sign check reads, was
  0.93% at the tank node and 1.3% at the centre tap with kicks of 1e-2 and 1e-1 of the node's
  charge. It scales with the charge, so the kicks are now half as large.
- The first kick of a run moved the phase 1.1% more than the same kick later on (linear tank,
  phase 0, 2.229e-3 against 2.204e-3 rad). Every run now leads in with a kick and its counter
  at phase -1, which are not read.
- With the kicks halved, the two signs at the centre tap disagreed by 1.4% on band 4 at tt.
  Their even part, which is noise there, grew from about 3e-8 to 9e-7 rad along the
  centre-tap kicks, which then came after the 32 tank-node kicks, while the largest
  centre-tap response is 1.3e-4 rad. The centre-tap kicks now come first.
- The oscillator drifts by 2 to 5 parts per million over a train, so the last kicks landed
  up to 0.05 rad off their phase (pnoise_top, slow). Each response is now moved back to its
  nominal phase by trigonometric interpolation over the kicks, and a kick more than a
  quarter of a phase step off refuses the estimate.
- The stationary sources and the FM noise were read at the operating point before
  oscillation, while the centre tap runs 79 mV lower (pnoise_mid, tt) and 123 mV lower
  (pnoise_top, slow). They are now read with the centre tap held at its settled mean.
  Secant steps on the holding current overshot, because the pair's current falls
  exponentially with the centre tap, so the current is bracketed and found by regula falsi.
- A tank loss split over two resistors, with one listed, printed an estimate 3 dB low and
  exited 0, and the benches listed no group for the steering dummy, its resistor, the
  inverters, the series resistance of every cap_cmim or the bias branches. Every noisy
  device of the stationary runs must now be claimed, and the point files list them.
- ``pytest.approx`` keeps an absolute tolerance of 1e-12, so comparisons of densities near
  1e-12 passed whatever they held. Densities are compared in dB or with ``abs=0``.
- With the pair in the kit's RF mode the kicks of both signs disagreed by more than the 1%
  sign check: 6.0% on pnoise_mid and 8.2% on pnoise_top at fast with the 56-copy pair, and
  3.3% on pnoise_mid at fast and 1.8% at the tank node and 9.4% at the centre tap on
  pnoise_bottom at slow with the 14-copy pair and the 1.76 mA slice. A tighter reltol of
  1e-5 doubled the CPU time and still read 8.0%. With every carrier device in RF mode,
  pnoise_mid at fast did not finish within the bench's 30 minutes with kicks of 2.5e-3 or
  1e-2 of the tank's charge, on a machine running other benches beside it, so neither
  answered whether the disagreement is the kick's second-order part or the integration. The
  point files now run on the quasi-static cards (``simulation.cards``), and the RF-mode
  estimate stays open.
- In CI run 22 the settle of the lower slice's FM run (fm_varactor_gate_lower_plus, band 7 at
  slow) logged "Warning: singular matrix" at the operating point's first Newton attempt, after
  which ngspice's gmin stepping completed and the run went on. The log filter refused the run
  on the warning, so pnoise_bottom gave no figure at slow. A singular-matrix warning followed
  at once by a completed gmin stepping is now taken out before the filter looks (RESOLVED_OP
  in pnoise/ngspice.py, also used by benches/ngjob.py); any other singular-matrix warning,
  and one whose gmin stepping fails, still stops the run (tests/test_pnoise_inputs.py).
