========================================================
pwcdc capacitance-to-digital macro for SKY130, datasheet
========================================================

1. Description
==============

pwcdc reads a differential MEMS capacitor by self-reset
capacitance-to-pulse-width conversion. Two matched cascoded PMOS currents IC
ramp the sensor halves CS1 and CS2 from ground. A six-transistor Schmitt
trigger on each node rises when its node crosses the upper trip point UTP
(about two thirds of VDD) and steers that channel's current to a dump. When
both triggers have risen, a latch asserts RST, NMOS switches discharge both
nodes, and RST is held through a res_high_po RC delay until both nodes are
empty. The next ramp then starts, so the macro converts continuously with no
external reset and no clock in the analog part.

The ramp times differ by

    tS1 - tS2 = (CS1 - CS2) * UTP / IC

and the readout pwcdc_readout, clocked at 50 MHz, counts the ramp times on
both clock edges and sums 64 conversions into N1 and N2. Its divider
pwcdc_ratio gives

    X = (N1 - N2) / (N1 + N2) = (CS1 - CS2) / (CS1 + CS2 + 2 * C_fixed)

as a signed 16-bit value x = round(2^15 X), in which IC, UTP and the clock
frequency cancel. In dither mode the readout also draws a three-bit code DTH
for every conversion, which lengthens the RC hold by one of eight unevenly
spaced steps, so the clock phase at which each conversion starts walks over
the counting step and the quantization of a reading averages. C_fixed is the stray and
macro capacitance of one node (0.25 pF of bench stray plus about 0.06 pF of
the macro). The macro is built for the sky130A PDK with 1.8 V devices only
(nfet_01v8, pfet_01v8, res_high_po). The whole macro is drawn, with a
LEF abstract for the integrator's top level.

2. Block diagram
================

The macro contains three analog cells, placed by the top level pwcdc_core,
and the synthesised counter.

::

            RTRIM0..3                        OTRIM0..4
               |                                 |
  IBIAS --> pwcdc_bias -PB,PC,PD-> pwcdc_frontend ----------------------+
                                  | pwcdc_sources: two cascoded       |
                                  |   sources, steering, offset DAC   |--> S1, S2 (sensor)
                                  | 2 x pwcdc_schmitt --> VO1, VO2 ---+--> VO1, VO2
                                  | 2 x reset switch  <-- RST         |
                        ST -->    | 2 x self-test CST on S1, S2       |
                                  +-----------------------------------+
                                       VO1, VO2 --> pwcdc_reset --> RST

                        DTH0..2 --> pwcdc_reset (hold dither)

  clk, rst_n, dither_en --> pwcdc_readout <-- VO1, VO2, RST (as vo1, vo2, conv_rst)
                            | pwcdc_counter --> n1[16:0], n2[16:0], valid, stalled
                            |               --> dth[2:0] to DTH0..2
                            | pwcdc_ratio   --> x[15:0], x_valid, x_flag

3. Pin description
==================

The pins of the analog top level pwcdc_core are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - Analog supply, 1.71 to 1.89 V
   * - IBIAS
     - input
     - Bias current, 0.75 uA sourced into the pin
   * - S1, S2
     - analog
     - Sensor halves CS1 and CS2, each with its stray and series resistance
   * - RTRIM0..RTRIM3
     - input
     - Ramp current, IC = IBIAS * (32 + RTRIM) / 40; drive 8 after power-up
   * - OTRIM0..OTRIM4
     - input
     - Offset, about 3 fF a code, neutral between codes 15 and 16; drive 16
       after power-up
   * - DTH0..DTH2
     - input
     - Hold dither code from the readout's dth; 0 gives the shortest hold
   * - ST
     - input
     - Self-test, high joins CST (about 100 fF) to S1; drive low in
       operation
   * - VO1, VO2
     - output
     - Trigger outputs, high once the node has crossed UTP
   * - RST
     - output
     - High while both nodes are discharged

Every trim pin and ST enter through an inverter on VDD, so they may be
driven from a host rail within 0.18 V of VDD. The DTH pins drive the gates of NMOS switches
whose sources sit at VSS, so they may be driven from the same host rail. The
ports of the readout pwcdc_readout are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Counter clock, 50 MHz
   * - rst_n
     - input
     - Active-low reset, asserted asynchronously, released through a
       2-flop synchroniser
   * - vo1, vo2
     - input
     - VO1 and VO2 of the macro, asynchronous
   * - conv_rst
     - input
     - RST of the macro, asynchronous
   * - dither_en
     - input
     - 1 selects dither mode, 0 holds dth at 0 (the first release's hold);
       a change takes effect at the next conversion
   * - n1[16:0], n2[16:0]
     - output
     - Ramp times of vo1 and vo2 (conv_rst fall to VO rise) summed over the
       last reading of 64 conversions, in half clocks; held until the next
       reading
   * - valid
     - output
     - High for one clock when n1 and n2 take a new reading
   * - stalled
     - output
     - High after 1024 clocks with no finished conversion; low again after
       the next whole conversion
   * - dth[2:0]
     - output
     - Hold dither code, to DTH0..DTH2 of the macro
   * - x[15:0]
     - output
     - round(2^15 (n1 - n2) / (n1 + n2)), signed, halves rounded away from
       zero, held until the next result
   * - x_valid
     - output
     - High for one clock when x and x_flag take a new value
   * - x_flag
     - output
     - High where n1 or n2 is 0: x is +32767 for n2 = 0 (held at the top
       instead of wrapping), -32768 for n1 = 0 and 0 for both

4. Operating conditions
=======================

Every figure of section 5 holds over the conditions in the following table.
The sensor and the bias source are those of the characterisation bench.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Analog supply VDD (V)
     - 1.71
     - 1.80
     - 1.89
   * - Host rail of trim pins and clock (V)
     - 1.71
     - 1.80
     - 1.89
   * - Temperature (C)
     - -40
     - 27
     - 105
   * - Bias current into IBIAS, through 10 MOhm and 1 pF (uA)
     -
     - 0.75
     -
   * - Counter clock (MHz)
     -
     - 50
     -
   * - Sensor half at rest (pF)
     -
     - 1.0
     -
   * - Sensor half, full scale of +-2 g (pF)
     - 0.8
     -
     - 1.2
   * - Stray capacitance per node (pF)
     -
     - 0.25
     -
   * - Series resistance per node (kOhm)
     -
     - 1
     -

The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, high resistors
and capacitors), ss_hot (1.71 V, 105 C, low resistors and capacitors) and
ff_hot (1.89 V, 105 C, high resistors and capacitors). The host rail is set
to the opposite end of its range at the three outer corners. Mismatch rows
use 30 fixed-seed samples at tt.

5. Electrical characteristics
=============================

Every row is judged by ``signoff run signoff/pwcdc.toml`` on the macro with
pwcdc_frontend and pwcdc_reset as Magic extracts them from their layouts,
joined by the extraction of the macro's own top-level wiring, and with
pwcdc_bias as its schematic netlist with merged units. The drawn bias would
double the CPU time of every transistor run, so it is judged by its own row
and by the row of the whole macro extracted, and the sign-off labels each
transistor row "on the schematic". Rows from the model take their block
figures from transistor runs of the same corner. The worst value over the
corners, or over the mismatch samples, is given in the following table, from
the CI run of commit 5ca03ed (``.ci/run`` in a fresh clone). The transistor
rows run with DTH at 0, the shortest hold, except the period row, which runs
at DTH 7, the longest. The reading row runs the closed loop in dither mode,
with pwcdc_readout in ngspice's d_cosim driving DTH into the transistor
macro. The row dither_span is the project's own and follows the locked rows.

.. include:: results.rst

The reading noise row is met at every corner with the dither on (0.403 to
0.466 fF). With the dither off, both edges counted, the same model bench
reads 0.42 to 1.12 fF, and the first release's rising-edge counter read 1.45
to 4.12 fF. In the closed loop of the reading row, x of pwcdc_ratio equals
exact rounding of the counter's own n1 and n2 at every corner, and lies
within 2.6 LSB (0.2 fF) of X from the summed edge times. The noise row is an
estimate from ``.noise`` of the sources and the triggers
at the trip point, referred through the ramp slope, plus the reset kT/C,
because ngspice has no periodic noise analysis. The start-up row is the
latest of five power-ups at each corner: at OTRIM 16 a clean one, one with
the reset latch held set and one with S1 held at 1.0 V until the 10 us
supply ramp ends, and clean ones at OTRIM 0 and 31. A conversion is valid
from the first one on which every later conversion lies within 1 fF of a
settled reference at the same code, taken from the operating point at full
supply with the reset latch held until 0.5 us. With the schematic bias of
the macro rows, the first valid conversion at OTRIM 16 starts at 15.5 to
20.9 us over the corners and the three starts. It is within the row at tt
and ss_cold, and 0.2 and 0.9 us late at ss_hot and ff_hot after the start
with S1 held. At OTRIM 0 and 31 it starts at 52.4 to 69.7 us, the latest at
ss_hot, over the 20 us of the row, because the DAC's gate line PD settles
slowly (section 8). On the whole macro extracted as one cell, with the drawn
bias, the row is missed at OTRIM 16 too. The row stands in
``signoff/pending``.

Each drawn block and the whole macro has a configuration of its own that
judges DRC in KLayout and Magic, LVS and extraction, and one row on the
extracted layout alone at the four corners. Their figures, from the same CI
run, are given in the following table. In core_function and
core_nonlinearity every block is extracted, in one flat netlist of the
whole macro.

.. list-table::
   :header-rows: 1
   :widths: 18 20 34 10 8 10

   * - Configuration
     - Row
     - Parameter
     - Worst
     - Unit
     - Where
   * - pwcdc_frontend
     - frontend_function
     - Pulse-width gain of the frontend alone against dC UTP / IC, within
       +-10%
     - 0.545
     - %
     - ss_hot
   * - pwcdc_bias
     - bias_function
     - Current of a copy of one channel's source against
       IBIAS (32 + RTRIM) / 40 at RTRIM 0, 8 and 15, within +-10%
     - 1.15
     - %
     - ff_hot
   * - pwcdc_reset
     - reset_function
     - Node voltage left when RST falls, two reset switches on 1.65 pF,
       DTH 0 and 7, at most 1 mV
     - 0.160
     - mV
     - ss_hot
   * - pwcdc_core
     - core_function
     - Pulse-width gain of the whole macro extracted over +-0.4 pF against
       dC UTP / IC, within +-10%
     - 0.567
     - %
     - ss_hot
   * - pwcdc_core
     - core_nonlinearity
     - Nonlinearity of the whole macro extracted, at most 0.5% (a goal)
     - 0.0315
     - %
     - ss_hot

6. Typical performance curves
=============================

The pulse width against CS1 - CS2 at tt, with its distance from the
best-fit line, is shown below.

.. image:: sweep_pulse.png

The conversion at +0.4 pF shows both ramps, both trigger edges, the
self-reset and the restart.

.. image:: sweep_waveform.png

The offset DAC transfer at RTRIM 8 is built from the measured weights of
the two binary bits and seven segments of each mismatch sample through the
decoder's table, with the code that the search chose marked at its measured
offset.

.. image:: trim_transfer.png

The start-up at ss_cold is shown below: the clean power-up at OTRIM 16 with
its first valid conversion marked, and the offset of every conversion from
its settled reference at OTRIM 0, 16 and 31 against the 1 fF band of the
row.

.. image:: startup_waveform.png

The rms error of a 64-conversion reading against CS1 - CS2 on the typical
model, both clock edges counted, is shown with the dither on and off. With
the dither off, spikes stand where the period is a whole number of counting
steps. The curves come from ``doc/plot_reading_noise.py`` on commit
e8ddaff (typical model, 8 readings a point on a 0.5 fF sweep).

.. image:: reading_noise.png

The worst reading against the counter clock from 49.9 to 50.1 MHz is shown
below for the typical model, worst of the 11 sensor points of the sweep with
64 readings each (``make clock``, ``doc/plot_clock.py``). With the dither on
the reading stays within 0.35 to 0.43 fF over the whole range. With it off
it passes 1 fF where the period crosses a whole number of counting steps,
so dither mode should be used at every clock in this range.

.. image:: clock_reading.png

The first four plots are drawn by ``doc/plot_sweep.py``, ``doc/plot_trim.py``
and ``doc/plot_startup.py`` (``make plots``) from the run named in section 5.

7. Conversion, readout timing and modes
=======================================

A conversion starts when RST falls. Every clock edge, rising or falling,
adds one count to N1 while conv_rst and vo1 are low at it, each seen through
a two-flop synchroniser on that edge, and likewise to N2 with vo2. A count is
therefore half a clock (10 ns), and each ramp is counted within one count at
either end. The falling-edge counts are copied to the rising edge by plain
registers before they are summed, so no adder has only half a clock. A
conversion is whole when conv_rst rises after it has fallen. The sums of 64
whole conversions are loaded into n1 and n2 with a one-clock pulse on valid,
and the next reading starts at once. A conversion holds up to 2,046 counts
and a reading up to 130,944, within the 17 bits of n1 and n2.

The first whole conversion after the release of rst_n, and the first after a
stall, is discarded, because a conversion made while the bias settles after
power-up can read X 5% low. A stall (1024 clocks, 20.5 us, with no finished
conversion) also drops the conversions gathered so far, so a reading always
holds 64 consecutive conversions. As drawn, the bias is still settling after
the discarded conversion, and the DAC's gate line PD settles later still: at
OTRIM codes far from the middle a conversion lies within 1 fF of its settled
value only from 52 to 70 us after the supply ramp starts (section 8). The
host therefore releases rst_n at least 100 us after the supply is in range,
or discards the first reading after power-up, which takes about 176 us. An
RST pulse shorter than a clock that no rising edge sees joins its two
conversions into one. The macro's RST is high for at least 210 ns, so this
happens only on a disturbed input.

The readout has two modes, set by dither_en. With dither_en low, dth stays
at 0 and every hold is the shortest one. With dither_en high, a 16-bit LFSR
(x^16 + x^15 + x^13 + x^4 + 1, reset to 0xACE1) steps three times after each
RST fall and dth takes its three lowest bits, so every conversion draws three
fresh bits. The hold after a ramp uses the code drawn at its start. The three
dither capacitors weigh 1 : 2.21 : 3.64, so the eight holds are distinct and
lie off a lattice, and they span 29 to 47 ns over the corners (doc/notes.rst,
section 7). The dither moves no ramp, so it costs no accuracy, and it
lengthens the period by at most the span.

The readout timing at 50 MHz is given in the following table. Clock edges
are rising edges unless stated.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Event
     - Timing
   * - rst_n rise to the logic running
     - Third edge after the rise (40 to 60 ns); the falling-edge logic
       starts half a clock later
   * - RST fall to a dth change
     - Six clocks after the first edge that samples conv_rst low (120 to
       140 ns), never while conv_rst is high
   * - RST rise ending the 64th conversion to valid
     - Fourth edge at or after the rise (60 to 80 ns)
   * - valid to x_valid
     - 19 clocks (380 ns)
   * - Last conversion end to stalled
     - 1,024 clocks
   * - First reading after reset or a stall
     - 65 conversions, because the first is discarded
   * - Change of dither_en
     - Takes effect at the next dth load

At rest at tt a conversion takes about 2.6 us, a ramp about 232 counts and a
reading about 170 us. The shortest reading (ff_hot, RTRIM 15) lasts about
5,000 clocks, far longer than the 19 clocks of the divider.

The readout is placed and routed by the kit's stock OpenROAD flow
(``flow/run.py``, sky130_fd_sc_hd, slow corner ss 100 C 1.60 V and fast
corner ff -40 C 1.95 V, 5% derate). The inputs vo1, vo2, conv_rst, rst_n and
dither_en are asynchronous and are not timed. The outputs are timed to the
same clock with 4 ns of output delay. In the CI run of commit 5ca03ed the
readout took 2,729 instances (317 flip-flops), with no routing or antenna
violation, a worst setup slack of 3.645 ns (slow) and a worst hold slack of
0.090 ns (fast). Its cells took 22,646 um2 at 45% utilisation in the CI run
of commit 046cb9c, and neither the RTL nor the flow has changed since.

8. Trim and production procedure
================================

The offset DAC adds up to 31 unit currents of IC/864 to channel 1 and the
rest to channel 2, about 3 fF a code. OTRIM bits 0 and 1 steer one and two
unit stacks, and bits 2 to 4 turn on seven segments of four stacks through a
thermometer decoder, so a carry moves seven units at most. Every unit is a
stack of two 1.26/18 PMOS gated from PD, the diode of 54 such stacks in
pwcdc_bias, which a copy of two source fingers feeds through a 16:4 NMOS
mirror, so the step follows IC at every RTRIM code. The steps of the block
bench ``dac_step`` (schematic, tt, 30 samples) and of its 300-sample record
run (``make dac-record``), both on the netlists of commit cec16a5, are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - 30 samples
     - 300 samples
     - Target
   * - Local step, least (fF)
     - 2.65
     - 2.65
     - 2.7
   * - Local step, greatest (fF)
     - 3.31
     - 3.52
     - 3.3, and 3.6 at most
   * - Mean step (fF)
     - 3.03
     - 3.03
     -
   * - Spread of the mean step between samples (%)
     - 1.21
     - 0.92
     - 1.5
   * - Reach either side of the middle, worst sample (fF)
     - 46.0
     - 45.7
     - 44

The trim bench builds the same steps from its own single conversions on the
extracted macro, each the first conversion after an RST fall, as every
conversion is in operation. There they run from 2.77 to 3.67 fF over the 30
samples, with a mean step of 3.08 fF and a worst reach of 46.80 fF (CI run
of commit 5ca03ed). The window of 2.7 to 3.3 fF is missed and stands in
``signoff/pending``. A step of 3.67 fF still leaves a residue of at most
1.84 fF after the search, and the row trim_step_min holds every step
above zero.

PD is held at VSS until the start-up detector trips, and then only the 47 nA
of its diode settles it, so its last millivolts follow a time constant of 9
to 14 us. At OTRIM 16 the DAC is nearly balanced and the first valid
conversion comes by 20.9 us (section 5), but at OTRIM 0 and 31 every unit
sits on one node, and 1 fF is 1.1% of the DAC current. The start-up bench
finds the first conversion within 1 fF of its settled value at these codes
at 52.4 to 69.7 us, the latest at ss_hot (doc/notes.rst, section 1.55).

Each part is trimmed at 27 C and 1.8 V in the following order
(``pwcdc/production.py``):

1. Set RTRIM. The ramp current moves the sources' operating point and with it
   the offset, so RTRIM is always set first.
2. Search OTRIM at rest by successive approximation over the five bits, from
   the most significant. The code found and the code above it are both
   measured and the one with the smaller offset is kept.
3. Tumble the part to +1 g and -1 g at that code. The difference gives the
   sensitivity, through which the offset at rest is stated in fF.
4. After any later change of RTRIM, search OTRIM again and repeat the
   tumble. The procedure drops the old code when RTRIM changes, so an offset
   trimmed at another RTRIM code is never reported.

On the host the reading is X of 64-conversion readings. A period of a whole
number of clocks locks the clock phase from one conversion to the next, and
on a noiseless model a search at one clock frequency then keeps a code
3.95 fF from zero. Each search and tumble point is therefore the mean of four
readings at each of four clock frequencies, 50 MHz times 1 + k/8320 for k
from 1 to 4, so the phase walks over k whole clocks in a reading of about
130 clocks a conversion. The test of this search on the model at a locked
period requires a true offset within 2 fF (``tests/test_production.py``).
On transistors the same code reads the pulse width of single conversions,
each the first after an RST fall (trim and drift benches).

The trim bench trims each sample at RTRIM 8 and then measures its offset at
RTRIM 0 and 15 with the same OTRIM code. The figures of the CI run of commit
5ca03ed (tt, 30 mismatch samples, single conversions on transistors) are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - RTRIM 8, trimmed
     - RTRIM 0
     - RTRIM 15
   * - Offset, least (fF)
     - -1.525
     - -1.445
     - -1.562
   * - Offset, greatest (fF)
     - 1.458
     - 1.476
     - 1.428
   * - Shift from RTRIM 8, least and greatest (fF)
     -
     - -0.128, 0.146
     - -0.171, 0.095

A change of RTRIM moves the trimmed offset by 0.17 fF at most in this run.
The procedure still searches OTRIM again after any change, because that
costs seven readings and the shift is not bounded by a row.

9. Self-test
============

A metal-insulator-metal capacitor CST of 7 by 7 um (sky130_fd_pr__cap_mim_m3_1)
has its top plate on S1 and its bottom plate switched to VSS by a long NMOS
from the buffered ST pin. An equal capacitor on S2 has an equal switch held
off, so with ST low both nodes carry the same floating plate and every row of
section 5 is measured with the self-test parts in place. With ST high the
capacitance difference CS1 - CS2 steps by CST^2 / (CST + Cbp), where Cbp is
the bottom plate's own capacitance with the switch junction (about 1.6 fF in
the extraction). The step at rest is given in the following table, read
through the sensitivity of a +-1 g tumble in the same run (selftest bench,
extracted frontend, single conversions, CI run of commit 5ca03ed).

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Window
   * - tt
     - 101.0 fF
     - 80.6 to 120.7 fF
   * - ss_cold
     - 115.7 fF
     - 80.6 to 120.7 fF
   * - ss_hot
     - 87.3 fF
     - 80.6 to 120.7 fF
   * - ff_hot
     - 115.7 fF
     - 80.6 to 120.7 fF

The design value is 100.6 fF at tt. The window of the row selftest_step is
80.6 to 120.7 fF, within +-20% of it. The kit's capacitor corners move the MIM
density by -11% to +12%, and with the capacitor's rim term the step moves by
about -13% to +15%, so the step is a go/no-go check of the chain from the pin
to the counter and not a gain reference.

The host runs the self-test as follows:

1. Drive ST high.
2. Discard the first reading after the change. A change during a ramp
   perturbs that one conversion, and the next conversion reads as a static
   ST-high conversion within 1 fF (rows selftest_change_perturbed and
   selftest_after_change).
3. Take a reading and compare its change from the last ST-low reading,
   through the part's stored sensitivity, with the window above.
4. Drive ST low and discard the first reading again.

10. Layout
==========

The macro pwcdc_core is 204.0 by 492.0 um, an area of 100,376 um2. Its three blocks
are drawn from the PDK's device generators by one script each and stacked
on one vertical axis: pwcdc_bias at the top, pwcdc_frontend in the middle
and pwcdc_reset at the bottom. The blocks use metal1 to metal3 only. The
macro script ``layout/pwcdc_core.tcl`` wires them on metal4, carries the
jogs that cross a metal4 wire on metal5, and joins each block's edge supply
trunks to VDD and VSS rails on both sides by metal5 stubs. ``make layout``
writes the GDS of every cell and the LEF of pwcdc_core under build/layout.
The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 45

   * - Block
     - Size, um
     - Drawn MOS
     - Layout
   * - pwcdc_bias
     - 150.2 x 223.2
     - 331
     - NMOS mirror units in common centroid with a dummy at each row end,
       the RTRIM bits about the centroid of the input diode, the PB diode,
       feed and start-up detector made of the source finger, the 16:4 feed
       mirror of 4/16 units spread over three rows, and the PD diode of 54
       DAC stacks. PB, PC and PD leave at the bottom edge.
   * - pwcdc_frontend
     - 182.8 x 193.5
     - 224 and 2 MIM
     - Sources of eight fingers each in rows ABBABAAB and BAABABBA, the
       interleaved DAC between them with each binary bit and each segment
       point-symmetric about the sources' centroid, the DAC switches in a
       row of their own below the sources, the triggers, steering, reset
       switches and self-test switches mirrored about the axis, the
       decoder on the axis, and the two self-test capacitors below the
       rows, mirrored about the axis. S1, S2, PC, a1 and a2 run between
       grounded tracks, and the DAC outputs meet no switching line.
   * - pwcdc_reset
     - 63.0 x 41.3
     - 32
     - C-element and RST driver at the west end, the hold capacitor with
       the three dither capacitors, the Schmitt trigger and the hold
       resistor of nine res_high_po segments (360 um in all).

PB and PD come down from the bias with one jog of 0.8 um in the gap to the
frontend's trunks, and PC lands on the frontend's shielded PC track, so the
three lines cross no wire of the macro. Metal4 and metal5 stay off both
self-test capacitors. The pins are placed as
given in the following table, with x from the west edge of the outline.
Every signal pin is a metal4 wire 0.3 um wide that reaches the edge.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Pin
     - Edge
     - x, um
   * - VDD, VSS
     - west
     - metal4 rails 2 um wide at 2.0 and 5.2, the whole height; the east
       rails at 198.8 and 202.0 are the same nets
   * - RTRIM0..RTRIM3, IBIAS
     - north
     - 66.8, 73.2, 79.6, 86.0; 100.4
   * - VO1, S1
     - south
     - 25.2, 28.4
   * - OTRIM0..OTRIM4
     - south
     - 58.8, 62.0, 65.2, 70.0, 72.4
   * - RST
     - south
     - 102.0
   * - DTH0..DTH2
     - south
     - 123.6, 126.8, 129.2
   * - ST
     - south
     - 142.0
   * - S2, VO2
     - south
     - 175.6, 178.8

S1 and S2 run on equal mirrored wires between grounded metal4 shields down
to their pins. The extracted top-level wiring holds no coupling from PB, PC
or PD to VO1, VO2 or RST, and none from S1 to VO2 or from S2 to VO1. The
configurations ``signoff/pwcdc_bias.toml``, ``signoff/pwcdc_reset.toml`` and
``signoff/pwcdc_core.toml`` judge each drawn block and the whole macro (DRC
in KLayout and Magic, LVS, extraction and the LEF).

.. image:: pwcdc_core_layout.png

The blocks are shown below, top to bottom.

.. image:: pwcdc_bias_layout.png

.. image:: pwcdc_frontend_layout.png

.. image:: pwcdc_reset_layout.png

11. Limitations and open items
==============================

The items that are not met are listed in the following table. Each also
stands in ``signoff/pending``, which every CI run prints.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - Start-up
     - At OTRIM 0 and 31 the first conversion within 1 fF of its settled
       value comes at 52.4 to 69.7 us, the latest at ss_hot, against 20 us,
       because the DAC's gate line settles with the time constant of its own
       diode. At OTRIM 16 the row is met at tt and ss_cold with the
       schematic bias of the macro rows, missed by up to 0.9 us at ss_hot
       and ff_hot, and missed on the whole macro extracted with the drawn
       bias.
   * - Local DAC steps
     - The local steps of the offset DAC run from 2.65 to 3.31 fF over 30
       samples and from 2.65 to 3.52 fF over 300 (block bench, schematic),
       and from 2.77 to 3.67 fF over the trim bench's 30 samples on the
       extracted macro, against 2.7 to 3.3 fF in the design plan. The trim
       range is met.
   * - Small hold capacitor fault
     - The planted fault that types the hold and dither capacitors W/L 1/1
       no longer fails the residue row, because the drawn reset's resistor
       keeps a hold of about 60 ns on its own. The same fault fails the row
       dither_span.
   * - Simulation budget
     - The whole CI run took 282.2 CPU minutes against a budget of 180,
       mostly in the convert, trim, drift and start-up benches; on 2 cores
       it would pass the 120-minute limit of CI.

The following limits of the characterisation are also noted. The macro
rows simulate pwcdc_bias as its schematic netlist with merged units, because
the drawn bias doubles the CPU time of a transistor run; the drawn bias is
judged by its own row and by the row of the whole macro extracted. The
top-level wiring that the macro rows include is extracted without the
blocks beneath it, so its couplings to nets inside a block are missing
there and are seen only by the row of the whole macro. The kit's slow
standard-cell library stops at 100 C, 5 C short of the temperature range,
and the readout's hold slack at the fast corner is 0.090 ns. The noise row is
an estimate from ``.noise`` and not a periodic noise analysis.
