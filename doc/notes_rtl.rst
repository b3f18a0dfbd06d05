Test-mode counter
=================

Design
------

tm_counter counts prescaled tank edges (pclk, f0/16) over a window supplied by
the tester and shifts the count out serially. tm_window is synchronised into
pclk by two flip-flops. The 7-bit count advances on every pclk edge while the
synchronised window is high, saturates at 127 and holds after the window falls.
Both window edges pass through the same synchroniser, so a 64 ns window at
625 MHz reads 40 and the count stays within one of 64 ns over 16 tank periods
anywhere in the 530 to 720 MHz range of pclk (8.5 to 11.5 GHz at the tank). tm_en is gated into the window
ahead of the synchroniser, so with tm_en low nothing counts.

The readout runs on tm_sclk. The first rising tm_sclk edge after the window
loads the count into the shift register and puts the MSB on tm_sdo. Each later
rising edge shifts out the next bit, and zeros follow the LSB. The tester
samples tm_sdo on falling tm_sclk edges, so seven falling edges give the seven
bits MSB first (40 reads 0101000).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - pclk
     - in
     - prescaled tank clock, about 625 MHz (530 to 720 MHz)
   * - tm_en
     - in
     - high releases the counter
   * - tm_rst_n
     - in
     - active-low asynchronous clear of every register
   * - tm_window
     - in
     - 64 ns count window from the tester, asynchronous to pclk
   * - tm_sclk
     - in
     - tester shift clock
   * - tm_sdo
     - out
     - serial count, MSB first

.. list-table:: Registers
   :header-rows: 1

   * - Register
     - Clock
     - Function
   * - window_meta, window_sync
     - pclk
     - window synchroniser
   * - count[6:0]
     - pclk
     - saturating edge count
   * - shift[6:0]
     - tm_sclk
     - readout shift register, tm_sdo is shift[6]
   * - loaded
     - tm_sclk
     - set by the first tm_sclk edge, selects shift over load

Tester sequence
---------------

The tester must follow this order for every count:

- Pulse tm_rst_n low after time 0 and before every window, with tm_window and
  tm_sclk low. The reset clears the count, the synchroniser and the shift
  register without a clock, so a stopped pclk (a dead core) reads 0 and never
  a previous good count.
- Hold tm_sclk low from the reset until at least 20 ns after tm_window falls.
  The count settles three pclk periods after the window falls, and it enters
  the tm_sclk domain without a synchroniser.
- Give seven tm_sclk pulses of at least 40 ns period and sample tm_sdo on each
  falling edge.
- Change tm_en only while tm_rst_n is low or before the reset pulse.

Builds and runs
---------------

The Icarus image for d_cosim is built from the project's root with::

   mkdir -p build/rtl
   iverilog -g2012 -s tm_counter -o build/rtl/tm_counter.vvp rtl/tm_counter.sv

ngspice finds the shim by name (``simulation="ivlng"``). On this machine it is
``/usr/local/lib/ngspice/ivlng.so`` with ``ivlng.vpi`` beside it.
benches/counter_cosim.inc holds the bridges, the d_cosim instance and the pin
loads, and is included at the top level of a deck. Its comment lines give the
.control lines that decode tm_sdo into ``count = N``.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Command
     - Figures
   * - counter
     - ``python3 tb/run_counter.py``
     - failures, reset_unknowns
   * - cosim_check
     - deck benches/cosim_check.sp
     - count, count_stopped
   * - flow
     - ``python3 flow/run_flow.py``
     - route_violations, setup and hold slack at slow and fast

run_counter.py first runs the Verilog-A tank model (model/oditankvco.va) in
ngspice with the typical parameters of model/params/tt.toml, one job a point:
every band code at vtune 0.2, 0.6 and 1.0 V, and codes 0 and 7 at 0 and 1.2 V,
beyond the tuning range. That gives 28 tank frequencies from 9.24 to 10.70 GHz.
Each must lie within 0.5% of the model's own equation, or it counts as a
failure and is kept from the counter. The frequencies go to the SystemVerilog
testbench, which runs pclk at f/16 with a real half period at 1 fs precision.
It then compiles both testbenches with ``iverilog -g2012`` into
``$SIGNOFF_DIR`` (or a temporary folder) and runs them with vvp. Any line it
cannot parse, a missing summary, a missing case or a tool error ends it with a
non-zero exit and no figures.

tb/tm_counter_tb.sv checks each readout against the pclk edges it drove inside
the window and against 64 ns over 16 tank periods, within one count. At each
model frequency it counts four 64 ns windows at fixed-seed random phases of
pclk, with tm_rst_n pulsed before each, and one window in which tm_rst_n is
pulsed while the window is high (the count must lie within one of the edges
from the release to the window's fall). Windows of 256 ns at the lowest and
the highest model frequency drive 148 and 171 edges and must read 127, and a
window with tm_rst_n held low must read 0. The fixed cases stay as they were:
counts of 40 (with its bit pattern), 41, 1, 0 and 127, saturation at 128 and
200, tm_en low, and pclk at 530, 600, 625, 680 and 720 MHz. Two cases stop
pclk after a good count, once after the reset and once before it, and must
read 0. Every readout takes seven falling tm_sclk edges, MSB first, as the
datasheet gives them. tb/tm_counter_reset_tb.sv pulses the reset at 3 ns and
counts every unknown on tm_sdo from then on, over readouts of nine edges, a
long window, a stopped pclk and resets in the middle of a window and of a
readout.

The planted fault counter_sync_clear makes the count's clear synchronous. It
fails one check, count_0_stopped_then_reset (40 instead of 0). The resets in
a window and the held reset still pass with it, because pclk runs through
them.

run_flow.py runs the stock OpenROAD flow for ihp-sg13g2 on flow/config.mk in
``build/flow`` (or ``$SIGNOFF_DIR``) with NUM_CORES set to 2. The flow repairs
at the slow and fast corners. The script then times the routed design once for
each corner in its own openroad session (flow/sta.tcl), with the flow's RC rules
scaled by 1.11 at slow and 0.89 at fast. flow/constraint.sdc holds the 1.4 ns
pclk period and the 5% early and late derates.

Results
-------

The figures are from run 8 of the design notes (section "Runs behind these figures"), the
last CI run, except cosim_check's. That deck is in no signoff configuration and CI does not
run it: it was run by hand with ngspice on the same day, with $ROOT filled in and vdd set
to 1.2, 1.08 and 1.32 V (the deck holds no kit devices, so only the supply differs).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - counter.failures
     - 0 of 317 checks, 28 model points within 0.052% of the equation
     - RTL in Icarus, pclk from the model
   * - counter.reset_unknowns
     - 0 of 4360 samples
     - RTL in Icarus
   * - cosim_check.count
     - 40 at 1.2, 1.08 and 1.32 V, by hand
     - RTL in d_cosim
   * - cosim_check.count_stopped
     - 0 at 1.2, 1.08 and 1.32 V, by hand
     - RTL in d_cosim
   * - flow.route_violations
     - 0
     - routed layout
   * - flow.setup_slack_slow_ns
     - 0.099
     - routed layout, extracted
   * - flow.hold_slack_slow_ns
     - 0.298
     - routed layout, extracted
   * - flow.setup_slack_fast_ns
     - 0.875
     - routed layout, extracted
   * - flow.hold_slack_fast_ns
     - 0.125
     - routed layout, extracted

The routed block has 17 flip-flops and 50 cells after synthesis. The flow's
vectorless power report gives 0.64 mW at slow and 0.97 mW at fast. This is an
estimate with the tool's default activity and pclk running at 714 MHz.

Failures met
------------

- A counter with a synchronous clear passed the first testbench, because its
  stopped-pclk case pulsed the reset while pclk still ran. We added a case that
  stops pclk before the reset, as a dead core would.
- An x from time 0 never reaches the analog side. The Icarus shim sends only
  changes of an output, so a counter whose reset was never seen reads 0 on
  tm_sdo rather than mid-supply. A deck without a reset pulse read a clean
  count of 0. The first readout of cosim_check must read 40, which shows that
  the reset took effect.
- With a threshold band in the adc_bridge (0.3 and 0.7 of the supply) the
  count read 0 instead of 40. The bridges use one threshold at half the supply.
- ngspice's ``meas`` in a .control block prints every result as a
  ``name = value`` line, and each such line is read as a figure. The decode
  therefore finds the falling tm_sclk edges with vector operations (a running
  mean gives the rank of each edge) and samples v(tm_sdo) at them.
- With only set_max_delay on the asynchronous inputs, check_setup reported the
  first synchroniser stage as unconstrained. The inputs now have an input delay
  against pclk, which the exceptions replace.
- ``adjust_rc`` before extraction stops with RCX-0004, so it is applied after
  extract_parasitics. ``sta::worst_slack_cmd`` returns seconds and printed
  0.0000, so the slacks are read from report_worst_slack.
- Icarus warned about an initialised array inside an initial block without a
  lifetime. The array moved to module scope.
