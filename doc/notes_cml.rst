CML buffer, prescaler and converter
===================================

Design
------

The buffer is an AC-coupled NMOS pair (16 um) with 150 ohm rppd loads and
a 4.0 mA tail. Its 50 fF coupling caps hold the tank load at 19.8 fF a
side at typical. Stage 1 (cml_div2_first) is a master-slave divider with
no tail. Its clock transistors have their sources on vss and AC-coupled
gates biased as mirrors of a reference diode, with 18 um on clkp and 6 um
on clkn, so with no clock the master tracks and the slave holds. Stages 2
to 4 use cml_div2, DC-coupled CML latches on mirrored tails (0.5 mA a
latch from 20 uA) with 1.25 kohm loads. The converter is a mirror-loaded
amplifier followed by three inverters.

=================  ==========  ========================
block              iref        supply current at tt
=================  ==========  ========================
cml_buffer         40 uA       about 3.7 mA
cml_div2_first     40 uA       about 2.0 mA
cml_div2 (each)    20 uA       about 0.8 mA
cml2cmos           20 uA       about 0.5 mA
=================  ==========  ========================

The four dividers and the converter draw 4.9 mA together at typical, so
the buffer and prescaler take about 8.6 mA. With tm_en low the prescaler
draws 2.0 uA at typical, 1.7 uA at slow and 18.9 uA at fast.

Results
-------

The benches drive the buffer with 0.2 V peak a side at 0.42 V common mode
through 80 ohm a side.

=========================  ========  ========  ========
figure                     tt        slow      fast
=========================  ========  ========  ========
div_ratio_low (8.5 GHz)    15.999    no pclk   6.34
div_ratio_high (11.5 GHz)  15.995    no pclk   9.82
div_static_toggles         99        162       104
stage 1 toggles            0         85        0
stage 2 toggles            79        63        86
pclk toggles               20        14        18
div_static_vdiff_mv        61        63        66
buffer_bw_ghz              17.6      15.7      20.1
buffer_gain_10g_db         -3.3      -2.9      -4.6
buffer_cin_ff              19.8      20.1      19.0
buffer_swing_vpp (V)       0.245     0.257     0.211
pclk_duty_pct              52.4      53.7      51.0
prescaler_off_ua           2.0       1.7       18.9
=========================  ========  ========  ========

One corner takes about 16 to 19 s of CPU for div_range, 5 to 7 s for
div_static, 5 s for buffer_band and 16 s for cml2cmos_duty.

Failures met
------------

No pclk at 8.5 GHz
~~~~~~~~~~~~~~~~~~

The chain divided correctly at 8.5 GHz at typical, as a probe of every
stage output showed. The bench asked for seven pclk rises after 6 ns in a
19 ns run, which needs 19.2 ns at 531 MHz. The measure now starts at 4 ns
and the low-end run lasts 18 ns.

Idle current
~~~~~~~~~~~~

The 107 uA came from the bench. It was read 2 ns after tm_en fell, while
the stage 1 clock-gate bias (20 kohm against about 200 fF) was still
discharging. A run with tm_en low from the start draws 0.3 uA. The bench
now reads the current 10 ns after tm_en falls.

Buffer tank load
~~~~~~~~~~~~~~~~

Smaller coupling caps alone (49 fF with the 20 um pair) brought the load
to 20 fF but lost 11.5 GHz at typical, because the buffer swing fell to
0.23 V. The pair was narrowed to 16 um, so the gate takes a larger share
of the coupled swing, and the loads were raised to 150 ohm to get the
swing back. The Miller capacitance then rises with the gain, so the caps
were set at 5.7 um to stay under 20 fF at typical. The slow corner gives
20.1 fF.

Silent tank
~~~~~~~~~~~

The static bench runs the whole chain and counts crossings of stage 1,
stage 2 and pclk, and the row figure is their sum. With a silent tank
stage 1 settles at about 60 mV. This is the offset of its master track
pair carried round the ring, because at DC the inverting ring through the
master outweighs the positive feedback of the slave hold pair, so the
balanced point is stable. Every cml_div2 free-runs near 3 GHz from such a
level. Stages 2 to 4 hold still only when the static level at the input
of stage 2 is about 0.25 V or more, since a fully steered clock pair then
opens their rings.

These changes were run at typical and none went into the cells:

- A clock-pair width ratio of 1.5:1 to 3:1 in cml_div2, with either
  direction of its master track offset. Stages 2 to 4 still free-ran.
- Wider hold pairs, narrower slave track pairs or a bleed current in
  stage 1. The static level stayed near 60 mV.
- A stronger master track offset in stage 1 (3 um against 12 um gives
  275 mV). The chain was static, but the offset stays on the output while
  it divides, so nothing divided at 8.5 or 11.5 GHz.
- A lower DC bias on the clkn gates of stage 1, set by a resistor from
  bias_n to vss (0.64 to 0.94 of the diode voltage), with clkn devices of
  6 to 36 um. Each setting either latched at 0.2 to 0.5 V and then never
  divided, because the 0.12 V peak clock cannot flip the holding slave, or
  stayed at 50 to 90 mV. Between the two lies a range that neither latches
  nor divides at 11.5 GHz.
- Clock devices at half the density (36 um on clkp). The extra gate load
  on the buffer lost 11.5 GHz.
- AC coupling from the stage output to the master track pair (about 75 fF,
  with 40 kohm to the output common mode). This opens the ring at DC, and
  the whole chain was static with stage 1 latched at 0.51 V. The stage then
  never starts, because the master gets no DC input, its own offset agrees
  with the held slave and the clock has nothing to flip. A half or a third
  of the DC path restored gave only 0.10 to 0.23 V, and the added output
  load lost 11.5 GHz.

A latched static state needs a weak slave track pair without a clock and
a strong one with it, and 0.12 V peak at the stage 1 clock gates leaves no
margin for both. Two routes remain open. One is a larger clock at stage 1,
which needs a change to the frozen buffer. The other is a clock-activity
detector (a rectifier on the clock gates) that lowers the clkn bias only
when the tank is silent.

Still failing
-------------

- div_static fails at every corner, because stage 2 free-runs.
- Stage 1 free-runs with a silent tank at slow.
- The slow corner gives no pclk at either end with the present buffer.
- The fast corner divides wrongly at both ends.
- The buffer loads the tank with 20.1 fF a side at slow.

Bench measures
--------------

A failed ngspice measure keeps its old value, so every measure is preset
to an impossible value and checked before a figure is printed. This
ngspice build has neither sgn nor sum, so the crossing counts use a
normalised sign and the mean.
