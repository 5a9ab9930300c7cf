==================
pwcdc design notes
==================

1. Design failures
==================

Each failure met while the macro was built is listed with its cause and fix,
in the order it was found.

1.1 Reset switch too weak hot
-----------------------------

A first reset switch of W/L 1/0.5 reached 5.1 kOhm at ss, 105 C and 1.71 V with
the node at 0.6 V, above the 5 kOhm target, and its larger gate kicked the node
by -1.3 mV at release. NMOS mobility is lowest hot, and the long channel added
to it. The switch is now W/L 0.7/0.15: 3.3 kOhm at ss_hot, 35 pA off-current
at ff_hot, and a release kick of about -0.3 mV once settled (block bench
``benches/blocks/reset.sp``).

1.2 Short PMOS leak at ff_hot
-----------------------------

PMOS of L 0.15 um leak about 90 nA/um at ff, 105 C. The reset generator drew
1.15 uA there in its first version. Every PMOS in the reset generator and the
trim input inverters is now 0.3 um long or longer.

1.3 Trigger trip set by leakage
-------------------------------

In the first trigger cut the PMOS pull-up pair is off near the upper trip,
because VDD - UTP (about 0.6 V) is below the PMOS threshold. The inverted node
was held only by leakage, so the trip integrated the subthreshold current of
the input device. On the real ramp it fired 90 to 190 mV above the slow-ramp
trip point, 160 to 250 ns late, and the gain referred to the static trip read
about +5% against the +-3% limit of the typical row. A weak PMOS keeper on the
inverted node, released by the output, now sets a current against which the
input stack switches, so the trip is static.

1.4 Loose time steps set the reset latch early
----------------------------------------------

With trapezoidal integration and a 10 ns maximum step, one sweep point showed
RST rising with no VO1 edge, and the trigger outputs rang between steps. With
Gear integration and the default tolerances the reset latch was later solved
into its set state while one trigger output was still low, 3 ns before that
trigger fired, so the conversion lost an edge. With one trigger high the latch
has two valid states, and the time step let Newton settle in the wrong one.
reltol=1e-4 cured the typical corner, but one drift run at ff_hot (-40 C,
1.71 V, sample 6) failed the same way in a whole sign-off run. The latch nodes
hold a few fC, below the default charge tolerance of the truncation-error
test (10 fC), so a jump of such a node never shortened the step. With
chgtol=1e-15 that run gives the correct edges, within 0.2 ns of a 2 ns-step
run. Gear integration with reltol=1e-4, trtol=1 and chgtol=1e-15 at a 10 ns
maximum step is now used by every bench.
The measurement now fails on a conversion in which RST rises before both
trigger edges, rather than skipping it.

1.5 Residue read after the ramp restarted
-----------------------------------------

The period bench first read the node voltages where RST crosses half the
supply. The steering logic returns the ramp current at that level while the
switches still conduct, so the reading depended on the time step (0.35 to
4 mV for the same circuit). The nodes are now read at the last time point with
RST still fully high, which is the residue of the discharge itself. The
release kick of about -0.3 mV is common to both channels and is not part of
this figure.

1.6 DAC stacks that drifted after power-up
------------------------------------------

With 124 source units and DAC stacks of 7 units, each DAC unit carried about
1 nA and took about 20 us to settle after the supply ramp, pulling PB with it.
The bias needed 29 us to settle within 0.5%. The sources now use 268 units of
W/L 0.42/9 and stacks of 4, which settle in 10 to 14 us. A 4-stack carries
about 1/870 of a channel rather than the 1/1072 its geometry suggests, so the
unit count was set by simulation to put the step at 0.233% of IC at tt.

1.7 RTRIM switches moved the current ratio
------------------------------------------

With plain series switches gated from VDD, the ratio of IC to IBIAS moved by
0.31% across the RTRIM codes. The switches now take their on level from a
cascode bias, so they also act as cascodes of the NMOS mirror, and the ratio
moves by 0.06 to 0.12%.

1.8 Noise bench operating points
--------------------------------

The noise analysis solves its own operating point and failed to converge with
both sources held mid-ramp in the first cut, which raised the iteration limit
(itl1=1000). The bench of this release starts from a settled transient instead
(section 1.10) and needs no such option. A DC sweep of the trigger input
jumped to the upper branch inside the hysteresis at 0.58 V, so the static
trip point comes from a 1 ms ramp, as in the sweep bench. The input-referred
noise taken at the trigger output was meaningless, because the output
inverter is saturated there. It is taken at the inverted node instead.

1.9 Narrow DAC units against wide source fingers
------------------------------------------------

The sources were redrawn as eight fingers of W/L 14/9 a channel, so that the
drawn frontend holds few devices, and the PB diode was built of the same
finger. With the DAC stacks of W/L 0.42/18 still on PB the DAC step read
22.8 fF instead of 3 fF at tt. At the operating point a 0.42 um pfet carries
about 6 nA/um against 0.43 nA/um for a 14 um finger, because the kit shifts
the threshold of narrow devices by over 100 mV. The DAC units are now gated
from their own line PD, the gate of parallel DAC stacks in pwcdc_bias, which
one source finger feeds with IC/8 through an NMOS mirror (109 stacks behind a
1:1 mirror then, 27 stacks behind a 4:1 mirror since the bias was drawn,
1.32). The step is
2.99 to 3.00 fF at 1.3 pF over all codes, and IC/IBIAS moves by 0.034% over
the RTRIM codes (block bench ``benches/blocks/sources.sp`` at tt).

1.10 Noise bench operating point inside the hysteresis
------------------------------------------------------

When the noise bench held S1 and S2 mid-ramp on the whole frontend, the
operating point put both triggers on their tripped branch, since 0.6 V lies
inside the hysteresis. The sources were steered to the dump and the bench
read 0.5 pA of ramp current and 16,000 fF of noise. ``.nodeset`` on the
trigger outputs mended tt but not ss_cold and ss_hot, and holding VO1, VO2
and RST low through voltage sources did not help either. At ss_hot the
trigger still solved onto the tripped branch (inverted node 0.15 V), and at
ss_cold onto the unstable middle branch (1.626 V against 1.688 V on a slow
ramp), because 5 mV under the fold the stable and unstable branches lie
about 60 mV apart. The bench now ramps the driven nodes from 0 V to the bias
point in 100 us, holds them for 20 us, and starts the operating point of the
noise analysis from every node voltage of that transient. It fails unless the
result is on the untripped branch and within 10 mV of the transient, and
unless each channel carries at least half of IBIAS.

The separate trigger deck of the earlier release met the same fault unseen.
At tt with 1.2506 V on the input its operating point put the inverted node at
1.694 V against 1.770 V on a slow ramp, on the unstable middle branch, and its
only check (output below VDD/2) could not tell them apart. It read the
trigger's white input noise as 29 nV/rtHz at 10 MHz instead of 44 nV/rtHz, so
the noise figure of that release (0.54 fF worst) was low. Taken on the stable
branch the schematic reads 0.59 fF at ss_hot.

1.11 Layout script
------------------

A procedure of the layout script named ``snap`` replaced Magic's own command
of that name, which the kit's device generators call, so every generator
failed. It is now ``on_grid``. The unused lower gate contact of a
minimum-length device left 0.067 um2 of metal1 against the 0.083 um2 minimum
area (58 KLayout errors), so each such contact is widened to 0.4 um. Body and
source pins of one net on the smallest devices landed 0.135 um apart on one
track, which broke metal spacing, so the escape is 0.25 um and the tracks are
as wide as the via pads. Uneven DAC channel heights put bit 4's centroid
0.075 um and the sources' centroid 0.6 um off the DAC centre, and packing
tracks from the left gave channel 1 about 2 fF more on the trigger's inverted
node and on VO1 than channel 2. The channels now share one height and each
channel-1 net shares its track with its channel-2 twin, so all centroids fall
on one point and the twin nets match within 0.001 fF.

1.12 Seeds and loop counters in the block benches
-------------------------------------------------

``set rndseed=N`` did not fix the kit's mismatch draws in ngspice, and the
same seed gave different samples. The mismatch deck of the merged units now
uses ``setseed N`` followed by ``mc_source``, which repeats. A loop counter
made with ``let`` while an analysis plot was current was lost after the next
``op``, so counters are made after ``setplot const``.

1.13 Cascode gate kicked by the other channel's steering
--------------------------------------------------------

With the drawn frontend in the whole macro the sweep at tt read a
nonlinearity of 0.187% against 0.037% on the schematic, an S-shaped error
that peaked near 100 fF and lowered the gain by 1.1% within +-100 fF.
Extracted netlists with groups of coupling capacitors removed, each run once
at tt, placed it on PC: without all coupling the figure was 0.030%, without
the couplings of PC alone 0.020%, and without those of PB or PD 0.17%. The PC
track ran beside the steering gates (3.3 fF to gdump and on of each channel),
which swing the full supply when a channel trips. The kick moved the cascode
gate of the channel still ramping, and PC recovered through its diode in
about 250 ns, so short pulses lost charge that long ones got back. PC now runs
between grounded tracks like S1 and S2, its largest coupling to a switching
net is 0.47 fF (xsrc_d1), and the sweep at tt reads 0.021%.

1.14 Local DAC steps outside the window of the plan
---------------------------------------------------

The binary DAC of the first release gave local steps of 1.96 to 3.97 fF
against the 2.7 to 3.3 fF that the plan sets. A 0.42/18 unit stack has a
current sigma of 2.49%, and the 15 to 16 carry switches 31 units, which
alone spreads that step by 0.41 fF. The DAC is now segmented: bits 0 and 1
are binary (one and two unit stacks) and bits 2 to 4 turn on seven
segments of four stacks through a thermometer decoder, so a carry moves
seven units at most. The block bench ``benches/blocks/dac_step.sp``
(schematic, tt, RTRIM 8, both nodes at 0.6 V, 30 fixed seeds) solves code 0,
each binary bit alone and each thermometer code, and builds every code's
level from the decoder's own table; ``tests/test_search.py`` holds the
known-answer test of unequal segments for the trim bench's figures. The
attempts recorded with the first bench, which built every code from five
bit weights, were measured again with this one on the bias of this release
(54-stack PD diode behind the 16:4 feed of 4/16 units), except the binary
ones, whose decoder table is their bit weights.

.. list-table::
   :header-rows: 1

   * - DAC
     - Unit sigma
     - Local steps, 30 samples
     - Mean step spread
     - Frontend MOS
   * - First release, binary, 2 x 0.42/18
     - 2.49%
     - 1.96 to 3.97 fF
     - 3.1%
     - 170
   * - 1: binary, 2 x 1.68/18
     - 1.28%
     - 2.42 to 3.55 fF
     - not measured again
     - 170
   * - 2: three segments of 8, bits 0 to 2 binary, 2 x 6.72/18
     - 0.70%
     - 2.700 to 3.147 fF
     - 1.11%
     - 188
   * - 3: seven segments of 4, bits 0 and 1 binary, 2 x 3.36/18
     - 0.95%
     - 2.78 to 3.24 fF
     - 1.15%
     - 224
   * - 4: as 3 with 2 x 0.84/18
     - 1.78%
     - 2.58 to 3.35 fF
     - 1.24%
     - 224
   * - This release: as 3 with 2 x 1.26/18
     - 1.48%
     - 2.65 to 3.31 fF
     - 1.21%
     - 224

Attempt 2 misses the window by 0.0002 fF. Attempt 3 meets it with 0.08 fF to
spare, and attempt 4 reached 3.602 fF in the 300-sample record run (section
1.56). Units of 3.36 um put 2.7 times this release's gate area on PD, which
already misses the start-up row at the DAC's ends (section 1.55), and
widen the frontend's DAC rows 2.7 times. This release keeps 1.26 um
units: every step stays under 3.6 fF (2.65 to 3.52 fF in the 300-sample
record run, ``make dac-record``), the worst sample's mean step gives a range
of 45.7 fF, and the step window stays open in ``signoff/pending``.

1.15 Operating point that fell back to a transient
--------------------------------------------------

When the DC solution of a DAC bench failed, ngspice fell back to a 10 us
transient without an error and returned its state, which read steps of
+-714 fF in a forced failure. ``dac_step.sp`` turns the fallback off
(``optran 1 1 1 0 10u 0``) and fails unless a fresh operating point was
solved.

1.16 Counter increment inverted
-------------------------------

The first counter added ``COUNT_BITS'(~vo1_sync)`` to the ramp count. The
cast widens before the inversion, so a low input added 1023 instead of 1 and
the logic bench failed on every reading. The input is now inverted into a
one-bit ramp signal first and then widened.

1.17 Wide d_cosim vector hung the convert bench
-----------------------------------------------

The counter's 34 output bits in one d_cosim vector hung ngspice at the first
time step (33 bits hung, 32 ran). The wrapper ``benches/convert_counter.sv``
now returns two 17-bit vectors, ``{valid, n1}`` and ``{stalled, n2}``.

1.18 Counter time frozen without a time scale
---------------------------------------------

With no time scale in the RTL, Icarus under d_cosim never advanced the
counter's time, so no clock edge was seen. The wrapper sets 1 ns / 1 ps.

1.19 Clock pin load and the time step
-------------------------------------

A 50 fF load on the CLK pin of the convert bench held the time step to
picoseconds after every clock edge, 3.6 times the time points and 202 CPU s
for 20 us. The clock now drives the bridge through 200 Ohm with no capacitor,
and the bench uses KLU (53 CPU s for the same 20 us).

1.20 Hold margin at clock tree synthesis
----------------------------------------

A 0.25 ns hold margin in the stock flow made repair fail at clock tree
synthesis (RSZ-0060). A 0.1 ns margin closes with 0.095 ns of hold slack at
the fast corner after the 5% derate.

1.21 Ramp that stalls below the trip point
------------------------------------------

With the PC diode 1.4 um long instead of 14 um, PC rose from 0.53 to 0.81 V,
the source cascodes left saturation near 0.93 V and the ramp stalled below UTP
at ss_cold. The model bench reruns a conversion that has not ended over three
times its window and fails if it still has not, so a stalled ramp is an error
and not a figure.

1.22 Slope of X per fF twice too large
--------------------------------------

``Model.ratio_slope`` moved CS1 - CS2 by two steps and divided by one, so
every reading error in fF was halved, among them the stretch row
noise_reading. The slope is now checked against the tumble on counter
readings (within 0.2%), and the noise_reading figure at tt rose from 2.06 to
4.12 fF (model bench, tt, extracted frontend).

1.23 A locked code reads zero
-----------------------------

At a conversion period of a whole number of clocks every conversion samples
the same clock phase, so on a noiseless model one clock reads the locked code
as X = 0 and the search keeps it, 3.95 fF from zero. The production
procedure averages readings at four clock frequencies, with which the search
lands on the nearest code in every case of its test. On the typical model
its own noise of 0.52 fF a conversion partly breaks the lock, and one clock
erred by one code at most.

1.24 Circuit slips that the model agreement does not see
--------------------------------------------------------

The planted circuit fault had to move the model's gain against the
transistors by more than 2%. No slip of the source cascodes or of PC did: the
source stack loses current only within about 0.25 V of VDD, far above UTP,
and a collapse moved down to UTP stalls the ramp at ss_cold, which is a
failed run and not a figure (PC diode L 1.4, 2 and 4 um, PC sink three times
wider). Slower triggers reached at most -1.4% at tt (keeper L 20 um, M3 L
20 um), and slips in pwcdc_bias and pwcdc_reset stayed within -0.13 to
-0.47%. The fault that is kept types the node reset switches 15 um long
instead of 0.15 um. The nodes are then still discharging when RST falls, so
each ramp starts from a residue that grows with the node capacitance, which
the model has no term for. The model bench reads +5.1 to +85.9% over the four
corners with the patch (extracted frontend, layout rebuilt from the patched
script).

1.25 Hold node not empty at the code change
-------------------------------------------

The first cut of the hold dither left the hold node to decay through the
360 kOhm resistor after RST fell. The counter changes DTH about 120 to 140 ns
later, and the node was then still at 0.2 V (ss_hot) to 0.56 V (ff_hot). A
switch that closed kicked it by up to 30 mV, and a plate switched off while
the node held charge kept a negative voltage, so the next hold at code 0 ran
0.1 to 0.4 ns long. Two NMOS in series (XN15, XN16) now pull the node to VSS
once the trigger has fallen, and the node is below 1 uV at every change. A
single device gated by the trigger alone was still on when the latch set, so
the charging PMOS fought it (0.15 uA more and RST 1.8 ns later at tt). The
second device, gated by latch_n, opens as the latch sets.

1.26 Holds measured from a state never reached in operation
-----------------------------------------------------------

The hold bench first measured each code in the second conversion after one
change from code 0. A plate never switched off since the operating point sat
at 0 V, while in continuous conversion an open plate carries the small
charge that its switch leaves as it opens. The fixture now runs codes 7, dth
and 7 - dth, so every open plate has been switched off once before the
measured hold, and the third hold must equal the second hold of the
complement code (within 3 ps at every corner).

1.27 Hold capacitor fault no longer caught
------------------------------------------

With the dither built, the planted fault that types the hold capacitor as
W/L 1/1 left residues of 0.13 to 0.66 mV and passed reset_residue at every
corner. The three open dither plates load the hold node by about 33 fF at
DTH 0, a quarter of their capacitance and four times the faulty capacitor.
The fault now types the three dither capacitors as 1/1 as well, a slip of
the whole capacitor group, and is caught at ss_hot (4.10 mV) and ff_hot
(1.13 mV) in runs of the period bench on patched copies.

1.28 Falling-edge count framed one sample late
----------------------------------------------

In the first cut of the counter reference the falling-edge copy of conv_rst
was taken from the last stage of the rising-edge synchroniser. That delayed
the falling-edge window by one clock at both ends, and the hand-computed
reading of the counter tests read 112 and 97 instead of 114 and 99. The
same slip as in 1.16 was made again in the new RTL (a size cast that widens
before the inversion), and every reading failed until the increments were
again taken from one-bit ramp wires.

1.29 Falling-edge times rounded two ways
----------------------------------------

The reference placed a falling edge at (phase + k T) + duty T while it
stepped, but computed the end of a skipped quiet stretch from
(phase + duty T) + k T. Where a VO edge lay exactly on a falling clock edge
the two sums differed by one unit in the last place, and the skip counted
one half clock too many in 18 of 3,000 random conversion lists. One function
now gives the falling-edge index for both.

1.30 Falling-edge count framed by the rising edge
-------------------------------------------------

The first both-edge counter framed its falling-edge counts with a copy of
the rising edge's view of conv_rst. Each ramp's start was therefore rounded
to a rising edge for both counts, and the falling edge between the RST fall
and the next rising edge (probability equal to the clock duty) was never
counted. Both channels lost half a count a conversion on average, so
n1 + n2 read about 1 count in 460 low and X about 0.22% high in magnitude.
The model bench read noise_reading 0.96 to 1.05 fF with the dither on,
although the spread of the readings about their own mean was only 0.38 to
0.45 fF. The falling edge now has its own two-flop synchroniser of conv_rst.
Its counts run on and never clear, and the rising edge takes each
conversion's falling count as the difference of two copies, one taken while
it sees RST high before the ramp and one at the clock after the conversion
ends. Clearing the falling count at its own next start was rejected, because
an RST pulse shorter than a clock that only the rising edges see would then
carry a whole ramp into the next sum. noise_reading now reads 0.406 to
0.433 fF at the four corners (CI run of commit 046cb9c).

1.31 Rising-edge counter emulated by a slower clock
---------------------------------------------------

The dither record run first emulated the first release's rising-edge
counter by counting both edges of a 25 MHz clock. That case inherited the
start loss of 1.30, 20 ns wide, and showed a mean error of -2.45 fF that the
first release never had. A duty of 0.1% puts each falling edge 20 ps after a
rising one and doubles the rising-edge counts. Against the first release's
counter reference, 179 of 200 readings on the typical model matched exactly
and the rest differed by one count.

1.32 Drawn bias over its device budget
--------------------------------------

Typed out, pwcdc_bias held 414 MOS, 218 of them in the PD diode of 109 DAC
stacks. Every drawn gate finger extracts as a device of its own, so the
drawn block would have more than doubled the cost of every row that uses it.
The PD diode is now 27 stacks of the same W/L 0.42/18 devices, fed through a
4:1 NMOS mirror (four diode units, one mirror unit) from the one source
finger. Because 109 is prime, no small ratio repeats IC/872, and a DAC unit
now carries IC/864. The block bench ``benches/blocks/bias_pd.sp`` measured
the unit 0.67 to 0.70% stronger than with the 109-stack diode at -40, 27 and
105 C and RTRIM 0, 8 and 15; a 5:1 mirror with 22 stacks gave -0.9% and 7:2
with 31 stacks +0.8%. The bias is 245 MOS typed out and 255 drawn, with ten
dummies at the ends of the mirror rows.

1.33 Drawn hold longer than the schematic
-----------------------------------------

The extracted pwcdc_reset holds 11 to 14% longer than its schematic at every
corner (298.8 against 266.3 ns at tt and DTH 0, reset bench). The hold node
gains about 40 fF of wiring and resistor parasitics, the nine drawn resistor
segments add 1.3% of resistance, the trigger trips 15 mV lower and the
wiring of trip_n and RST delays the RST fall by about 8 ns. The longer hold
only adds margin to the residue and lengthens the dither span, and the
period stays under its limit, so the sizes are kept. The macro rows and
``make holds`` run the drawn reset.

1.34 Macro cells read back from the last run
--------------------------------------------

The macro script reads the blocks from their .mag files in build/layout, so
it adds that folder to Magic's search path. The first runs then loaded the
pwcdc_core written by the run before and painted the new wiring over the
old, which left stubs of an earlier floorplan that Magic's DRC reported as
metal3 spacing errors. The script now deletes its own two cells before it
draws them.

1.35 Landing pads beside a trunk's via pads
-------------------------------------------

The supply stubs first landed on the blocks' edge trunks every 24 um. A
landing pad is 0.38 um wide on a 0.3 um trunk, and where it fell within
0.3 um of the via pad of a track the two left a notch that failed the metal
spacing rule. Landings now sit exactly on the via pad where a track of the
same net meets the trunk, or on a trunk's end pad. The stubs of one side are
at least 3.2 um apart, so their metal5 keeps its spacing.

1.36 Outline property in lambda
-------------------------------

The LEF of the first macro was 340.8 by 745.4 um, twice the drawn size.
Magic reads the FIXED_BBOX property in lambda, which is half of its internal
unit on this kit, and the script had given it internal units. The script now
scales the outline by the ratio that ``tech lambda`` returns.

1.37 Close reset landings
-------------------------

The reset's VO1 and VO2 trunks are 0.8 um apart. A metal5 branch ends in a
via pad 1.2 um wide, which cannot sit over either landing while the other
net's metal4 runs beside it, so no order of the branch levels was clean.
The macro script now tries the far pad up to 2.4 um beside the landing, with
a metal4 step to it, and checks every choice against the other nets' wires
before it draws one.

1.38 Floating substrate of the wiring extraction
------------------------------------------------

Magic writes the substrate of the top level's wiring as an inner node,
VSUBS, which no port joined to VSS. Every wire's capacitance to the
substrate then hung on a floating node, the operating point failed on a
singular matrix and fell back to a transient start, and a period run at tt
took 45 s of CPU against 26 s before. The macro script now names that node
VSS where it writes build/layout/pwcdc_core_wired.spice, and leaves out the
couplings that extract as zero. The same run then took 23 s, and no
operating point warning is left.

1.39 Hold capacitor fault not seen by the residue on the drawn reset
--------------------------------------------------------------------

The planted fault that types the hold capacitor and the dither capacitors
W/L 1/1 failed reset_residue on the schematic reset. On the drawn reset the
resistor's own capacitance and the wiring of the hold node keep a hold of
57 to 67 ns (model bench at tt and ss_hot on the patched copy), which still
discharges the sensor nodes to 0.10 to 0.14 mV, so the row no longer fails.
The eight holds then lie within 4.5 to 6.5 ns of each other at the four
corners (CI run of commit 2218f52), against the 20 ns that the dither needs, so the dither span became a row of the
project's own (dither_span, at least 20 ns, from the model bench's holds),
and a second entry of the same patch must fail it. The first entry stays,
listed as a miss in ``signoff/pending``. A goal on the span was tried first,
but a goal is not a check that a fault may name.

1.40 Macro script on a faulted frontend
---------------------------------------

The planted fault with reset switches 15 um long widens the frontend's
lower rows, and its S1 trunk then lies 1.6 um from VO1, exactly where the
macro script put the outer shield of S1. The script stopped with no clean
branch order, so the fault's build failed, which is no catch. The script
now leaves out a shield that would fall on a trigger output's line and says
so in its log. The frontend as drawn keeps both shields.

1.41 Trim range margin with the drawn bias
------------------------------------------

The worst trim range fell from 43.97 fF to 41.28 fF (sample 24 of 30, limit
40 fF) once the bias took its drawn PD diode. The 4:1 feed mirror has one
output unit where the 5:5 mirror had five, so the DAC current moves more
between samples: the block bench ``dac_step`` gives a sample-to-sample sigma
of the mean step of 4.9% against 3.1% before. The row is met, with less
margin than before.

1.42 Sweep of a fresh clone
---------------------------

``make sweep`` and ``make bench`` stopped on a fresh clone, because the macro
decks include ``build/layout/pwcdc_core_wired.spice``, which only ``make
layout`` wrote. Both targets now draw the layouts first. The sweep loop that
``benches/sweep.sp`` and ``benches/core.sp`` each carried is one include,
``benches/sweep_points.spice``. signoff copies the included text into the
deck of both configurations, and the figures at tt are the same to every
printed digit (gain 0.46226% and 0.46677%).

1.43 Extracted reset in the hold bench
--------------------------------------

The hold bench first failed on the extracted pwcdc_reset in three ways. The
extracted resistor calls the kit's ``sky130_fd_pr__res_high_po_0p35``
wrapper, which the continuous models of ``benches/blocks/corners.lib`` leave
out, so the bench includes the kit's resistor model file. ext2spice marks
floating nodes with a trailing ``**FLOATING``, which ngspice read as a
parameter, so the marks are dropped. The hold node has no label in the
layout, so the Makefile names the gate net of the one 10/10 hold capacitor
``hold`` and fails unless exactly one is found.

1.44 Code change inside the drawn hold
--------------------------------------

With the drawn reset the hold at ss_cold and DTH 7 is 435.6 ns, and the hold
fixture's code change at 2.55 us then came 18 ns after the RST fall, with the
hold node still at 19.3 mV. The changes were moved to 2.70 and 5.75 us,
168 ns or more after the RST fall at every corner. The model bench reads its
code-to-code steps through the same fixture.

1.45 Self-test capacitors against the MIM spacing
-------------------------------------------------

The first placement of the two 7 x 7 um capacitors put the metal4 tab of the
top plate 1.2 um from the capacitor's own edge. KLayout flagged capm.2b_a
(1.2 um between a capm and an unrelated metal) and Magic capm.11 (1.34 um).
The tab now reaches 6.0 um from the capacitor centre, and both capacitors
and their tabs are mirrored about the axis, so the two nodes keep equal
surroundings.

1.46 Trim and self-test lines crossed in the gap
------------------------------------------------

The OTRIM, ST and RST lines leave the frontend and move sideways in the gap
above the reset. In the first macro with ST the lines were taken in the
order of the port list, and the ST jog crossed two OTRIM jogs. The band is
now sorted by the x of its trunks, so no two jogs cross.

1.47 First conversion after the operating point
-----------------------------------------------

The first conversion of a self-test run read about 8 fF off the conversions
that follow, because the run starts from the initial state of the bench and
not from a settled conversion cycle (the converter has no stable operating
point, section 1.54). The self-test bench therefore compares later
conversions only.

1.48 Mid-ramp self-test check as a crash
----------------------------------------

The first self-test bench stopped with an error when the conversion after a
rise of ST during a ramp was not normal. signoff counted that as a crashed
run and not as a missed figure, so the planted fault had nothing to catch.
The bench now prints the count of perturbed conversions and the next
conversion's error, and the rows selftest_change_perturbed and
selftest_after_change judge them.

1.49 Self-test step larger than planned
---------------------------------------

The plan took the bottom plate of CST at about 15 fF, which would make the
step CST^2/(CST + Cbp) about 87 fF. In the extraction the bottom plate and
the switch junction carry only about 1.6 fF, so the step is 100.6 fF at tt
(selftest bench, extracted frontend) and the window of selftest_step is set
around that design value.

1.50 PB and PD crossed between the bias and the frontend
--------------------------------------------------------

With the 54-stack PD diode the router placed the bias's PD trunk at
x = -0.8 um and PB at 0.8 um, while the frontend keeps PB at 0 and PD at
0.8 um. The two L-shaped metal4 links then crossed at every jog level and
the macro script stopped. The bias script now names the trunk slots of PB
and PD (``trunk_want`` of the router), so both lines keep the frontend's
order.

1.51 PC landing under the PD line
---------------------------------

The landing on the frontend's PC track was chosen as the free trunk slot
nearest to the bias's PC trunk. With the wider frontend that slot was
x = 0.8 um, where the PD line runs down, and the two metal4 wires would
have overlapped. The landing search now skips the x of the other links.

1.52 Frontend supplied through the substrate
--------------------------------------------

LVS of pwcdc_core matched, but signoff reported a trigger device whose VSS
reached the macro's VSS only through the substrate. The supply stubs were
placed in one pass over the supply tracks sorted by height, and each of the
frontend's VSS crossings lay within 3.2 um of a VDD stub placed first, so the
frontend's VSS got no stub at all. The stubs of VSS are now placed first and
the script stops if a block's side gets no stub of a net.

1.53 Trim lines beside the reset's stub pads
--------------------------------------------

With the frontend 231 um wide, the OTRIM3 line came down 0.05 um from the
metal4 pad of a supply stub on the reset's edge trunk (met4.2). The trim
band now keeps 1.2 um from the reset's supply trunks.

1.54 Settled reference of the start-up bench
--------------------------------------------

The start-up bench first took its settled reference from the operating point
at full supply. The converter is a relaxation oscillator with no stable
operating point, so the DC solution failed and ngspice fell back to a
transient state. Conversions from there moved by 50 ns over three
conversions at OTRIM 0, about 28 fF. The reference runs now hold the reset
latch for the operating point, where bias, PD and DAC settle at full supply,
and release it at 0.5 us. Their conversions then agree within 0.01 ns.

1.55 PD line at power-up
------------------------

With the 1 fF validity at OTRIM 0 and 31, the first valid conversion comes
at 61.5 us at tt (startup bench, 1.26/18 units), against 14.5 to 15.7 us at
OTRIM 16, where the DAC is balanced. At the DAC's ends every unit sits on
one node, so 1 fF is about 1.1% of the DAC current, or 0.4 mV on PD. PD is
the gate of 54 diode stacks and 31 DAC stacks, about 12 pF with 0.84 um
units and 18 pF with 1.26 um units (from the settling), and only the
diode's 47 nA settles it, so its last millivolts follow a time constant of
C nUt / I, 9 to 14 us, whatever the start. The unit current is set by the
3 fF step and the gate area by the unit sigma, so this time constant cannot
fall without a larger step or a larger mismatch. Three attempts were made
on copies of the bias in the block bench ``bias_pd.sp`` (no switching,
settled reference from the operating point, 1 fF at OTRIM 0 and 31, units
of 0.84/18):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Settled within 1 fF, us (tt, ss_cold, ss_hot, ff_hot)
   * - PD held low until the detector trips, feed pulled up meanwhile
       (this release)
     - 32.3, 27.5, 44.6, 43.2
   * - The same without the feed pull-up
     - 20.0, 35.0, 41.0, 39.7
   * - Feed held at the IBIAS level until the detector trips
     - the feed settles by 15 us, PD then rises from below and is still
       3.6 fF off at 39 us (tt)
   * - Diode drain buffered onto PD by an NMOS follower (1 uA) with 0.7
       to 1.3 pF on the drain
     - a limit cycle of about 12 us at every corner, because the drain
       slews down at 47 nA and the diode's exponential current pushes it
       up at once
   * - PMOS follower (low-threshold) in place of the NMOS one
     - at ss_cold the level shift leaves the feed mirror's drain at 14 mV

With the 1.26/18 units of this release the same bench settles in 58.6,
50.8, 67.8 and 64.1 us. The row stays in ``signoff/pending`` with its
figure, and the datasheet tells the host to wait for it.

1.56 DAC units of 0.84 um over 3.6 fF
-------------------------------------

The segmented DAC was first drawn with units of 2 x 0.84/18. Its block bench
gave steps of 2.58 to 3.35 fF in 30 samples, but the 300-sample record run
(``make dac-record``) reached 3.602 fF in one sample, over the 3.6 fF that
keeps the residue of the search under 2 fF. The units are now 2 x 1.26/18,
with a unit sigma of 1.48% and steps of 2.65 to 3.52 fF in 300 samples, at
the cost of half again as much gate on PD (section 1.55).

1.57 RST coupled onto a DAC segment's output
--------------------------------------------

In the drawn frontend the output of DAC segment 6 ran on the track beside RST
for 129 um in the channel over the DAC switches, and the extraction gave it
12.5 fF to RST against 0.08 to 0.6 fF for the other outputs. Each RST fall
pulled about 23 fC from the channel that the segment fed just as its ramp
started, so that channel tripped about 19 fF late. Segment 6 feeds channel 2
below code 24 and channel 1 from code 24 on, so the DAC stepped backward
there. The trim and drift benches did not see it, because each conversion
they read ran from both nodes at 0 V with no RST fall before it, which never
happens in operation. Those benches now take the operating point with the
reset latch held set and read the first conversion after its release at
20 ns, which starts at the RST fall. On one sample at tt these conversions
agree within 0.13 fF with the second and third conversions of a free run at
codes 0, 16, 20, 24 and 31 (layout of commit 2632138). With the old layout
the trim bench then gave a reach toward code 31 of 10.9 to 13.3 fF against
at least 40 fF, and a step of -29.4 to -30.0 fF from code 23 to 24 (tt, 30
samples, commit e975a77). The row trim_step_min, the project's own, now
holds every local step above zero.

The two layouts tried are listed in the following table, with the trim
bench at tt over 30 samples.

.. list-table::
   :header-rows: 1

   * - Layout
     - Coupling of the DAC outputs to switching lines
     - Local steps
   * - DAC outputs, a1 and a2 on tracks of their own between grounded
       tracks in the channel over the switches (working tree, not
       committed)
     - 0.08 to 0.09 fF to RST each, where the switch columns cross the RST
       track, and 0.25 fF from segment 6 to the trunks of the dump gates
     - 2.75 to 4.29 fF, with mean weights of 2.85 and 5.96 fF for bits 0
       and 1 and 12.80 and 11.92 fF for segments 6 and 7, against 3.05 fF
       a unit
   * - The switches in a row of their own between the lower source row and
       the trigger row (commit 5ca03ed)
     - none in the extraction of the frontend or of the whole macro
     - 2.77 to 3.67 fF, weights within the mismatch of the units

The steering gates swing with RST as each ramp starts, so a coupling of
0.1 fF from one of them to one output already moves that element's weight
by a few percent. In the first layout every output's pin column crossed the
switching tracks between its switch and its track. With the switches in
their own row, the DAC outputs run only through channels that carry no
switching line, and a1 and a2 reach the cascodes between grounded tracks.
The mean weights over the 30 samples are now 3.10 and 6.13 fF for the
binary bits and 12.29 to 12.42 fF for the segments, against 3.08 fF a unit,
and the greatest step of 3.67 fF comes from the unit mismatch of one
sample.

On this layout the start-up bench at OTRIM 16 settles more slowly than on
the old one. At 18 us the conversions lie 0.2 to 0.3 fF further from their
settled reference at ss_hot and ff_hot (startup bench, commit 5ca03ed
against a run of the old layout at the same corners). The start with S1
held then comes one conversion later, at 20.2 and 20.9 us. The cause was
not found, and the row stays in ``signoff/pending``.

1.58 Twin tracks lost in the router
-----------------------------------

With the DAC switches in their own row the router stopped with a missing
track for OTB0. It paired a net of channel 1 with its channel 2 twin on one
track only when the net's name held a 1, and skipped the other net of the
pair, expecting the first to place both. OTB0 and ot0 (and tsb7 and ts7)
hold no 1, so where their tracks fitted side by side both were skipped. The
row builder now marks the nets of channel 1 as it names them, and the router
pairs on that mark. The bias, the reset and the old frontend rebuild to the
same .mag files.

2. Waveforms of the sweep at tt
===============================

The waveforms of the +0.4 pF point (CS1 1.2 pF, CS2 0.8 pF) were read from the
sweep at tt with the netlists of this release. Both nodes start from 0 V at
the RST release and ramp linearly, S1 at 0.48 V/us and S2 at 0.66 V/us. S2
crosses the trip point first and VO2 rises 1.92 us after the release. S2 then
stops within 10 mV above the trip point (1.260 V peak) and settles to 1.255 V
once its current is steered to the dump, while S1 ramps on unchanged. VO1
rises 2.62 us after the release. RST rises about 8 ns later and both nodes
fall to the millivolt level within about 10 ns, so VO1 and VO2 fall about
15 ns after RST. RST stays high for about 250 ns and the next ramps start
from 0 V. The second conversion of the run repeats the first to within 1 ns
on each channel.

3. Record runs
==============

The trigger noise band of the noise bench was checked once against edge
jitter (``make jitter``, typical corner). A seeded Gaussian source of 10 mV
per 1 ns sample (0.45 uV/rtHz, white to far beyond the band) was added at the
input of one trigger on a 0.6 V/us ramp repeated 100 times. The trigger's
aperture, from its static trip point to its output edge, was 19.0 ns, so the
band is 26.4 MHz and the predicted jitter 3.83 ns rms. The measured jitter was
3.73 ns rms, a ratio of 0.97.


``make crossings`` ran the period and startup benches and a three-point
sweep of the whole macro, with the extracted frontend and the dithered
pwcdc_reset, at the three crossings beyond the locked corners (commit
9109a5b, outside CI, 6 CPU minutes). Every figure is met. The period is read
at DTH 7 and the residue at DTH 0, and the difference of the periods at DTH 7
and DTH 0 gives the dither span of the macro.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Period (DTH 7, DTH 0)
     - Residue
     - Start-up (clean, latch set, S1 at 1.0 V)
     - Gain error
     - Nonlinearity
   * - ff, 105 C, 1.71 V (vddd 1.89 V), high R and C
     - 3.835, 3.793 us
     - 0.083 mV
     - 10.57, 10.29, 10.29 us
     - +0.49%
     - 0.016%
   * - ss, -40 C, 1.71 V, low R and C
     - 4.133, 4.097 us
     - 0.090 mV
     - 12.26, 10.26, 10.27 us
     - +0.48%
     - 0.017%
   * - ff, -40 C, 1.89 V, high R and C
     - 4.395, 4.348 us
     - 0.110 mV
     - 11.88, 10.32, 10.33 us
     - +0.49%
     - 0.014%

The span runs from 36 ns (ss, -40 C, low R and C) to 48 ns (ff, -40 C, high
R and C), inside the 20 to 100 ns of the plan.

4. Run time
===========

The whole ``.ci/run`` of this release, on commit 5ca03ed in a fresh clone
with an empty HOME, took 48.8 minutes on 8 cores and 282.2 CPU minutes
(user and system, ``/usr/bin/time``), far over the 180 CPU-minute budget.
The readout's flow bench, which this release does not touch, took 432 s,
against 395 and 496 s in the runs of the first release's netlists at 151.7
and 203.4 CPU minutes, so the host was of middling speed. On 2 cores the
same run would take over 140 minutes and pass the 120-minute limit of CI.
A second whole run, on commit 4b23492 in a fresh clone, took 51.7 minutes
and 301.2 CPU minutes with the flow bench at 391 s. Its figures equal these
but for the model bench's reading noise (0.474 fF at ss_hot), because a
shared include of that commit moved a breakpoint of the single deck's latch
drive by 6.6e-24 s; commit 5f32c6f puts the deck's own text back. The budget
stands in ``signoff/pending`` with these figures. The time of each bench is
given below, as ``doc/run_time.py`` prints it from the run
folders: the time from the birth of each run's folder to its last file,
summed over the runs. Each run is one ngspice thread (or one flow or Icarus
job), so the sum is its CPU time plus any wait for a core. The column
before the last gives the run of commit 8d0fe4f, before the DAC switches
moved to their own row and before the trim and drift benches read their
conversions after an RST fall, and the last column the first release's run
at 203.4 minutes.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Seconds
     - Longest run, s
     - Commit 8d0fe4f, s
     - First release, s
   * - pwcdc
     - convert
     - 4
     - 2,756
     - 711
     - 3,237
     - 3,043
   * - pwcdc
     - current
     - 1
     - 43
     - 43
     - 36
     - 33
   * - pwcdc
     - drift
     - 30
     - 3,715
     - 151
     - 2,862
     - 2,096
   * - pwcdc
     - flow
     - 1
     - 432
     - 432
     - 434
     - 496
   * - pwcdc
     - logic
     - 1
     - 27
     - 27
     - 25
     - 31
   * - pwcdc
     - model
     - 4
     - 570
     - 144
     - 551
     - 537
   * - pwcdc
     - noise
     - 4
     - 346
     - 95
     - 316
     - 248
   * - pwcdc
     - period
     - 4
     - 156
     - 41
     - 145
     - 122
   * - pwcdc
     - selftest
     - 4
     - 222
     - 62
     - 201
     - -
   * - pwcdc
     - startup
     - 4
     - 1,891
     - 488
     - 1,919
     - 432
   * - pwcdc
     - sweep
     - 4
     - 553
     - 148
     - 636
     - 491
   * - pwcdc
     - trim
     - 30
     - 3,639
     - 143
     - 3,201
     - 2,500
   * - all of pwcdc
     -
     -
     - 14,349
     -
     - 13,563
     - 10,029

Against the first release, four changes account for the growth. The
DAC-end power-ups of the start-up bench run to 90 us, because the first
valid conversion comes at up to 69.7 us there (section 1.55), and take
1,500 s more. The frontend's 224 drawn MOS against 170 make every
transistor run about a third slower: a period run at tt took 36.5 s of CPU
against 27.9 s. The trim bench solves ten codes of the decoder's table
against six bit codes, 19 single conversions a sample. The self-test bench
adds 222 s and its planted fault about as much again. Against commit
8d0fe4f, the trim and drift benches take 438 s and 853 s more, because
each conversion they read now starts after the reset latch's release and
one hold (section 1.57), and the convert and sweep benches take 481 s and
83 s less on the smaller frontend. The planted faults of
signoff/pwcdc.toml took 493 s of wall time, and the configurations of the
drawn blocks and the macro took 117 s (frontend), 18 s (bias), 3 s (reset)
and 242 s (core) of wall time for their rows at four corners in parallel.

5. Merged units
===============

The block benches ``benches/blocks/merged*.sp`` (``make blocks``, schematic,
nodes held at 0.6 V, RTRIM 8, OTRIM 16) compare the merged netlists with
copies that ``cells/gen_sources.py --repeated`` writes with every merged
instance as single units. The source currents agree within 1e-7 % at tt,
ss_cold and ff_hot (limit 0.1%). Over 30 fixed seeds at tt the sigma of
(IC1 - IC2)/IC is 0.52% merged and 0.44% repeated, an F of 1.44 inside the
two-sided 5% interval of 0.48 to 2.10, and the sigma of IC is 1.18% against
1.29%. IC/IBIAS with the PB diode built of the drawn finger is shown in the
table below (tt, 1.8 V).

.. list-table::
   :header-rows: 1

   * - RTRIM
     - -40 C
     - 27 C
     - 105 C
   * - 0 (nominal 0.800)
     - 0.8146
     - 0.8179
     - 0.8208
   * - 8 (nominal 1.000)
     - 1.0181
     - 1.0222
     - 1.0257
   * - 15 (nominal 1.175)
     - 1.1960
     - 1.2009
     - 1.2050

The ratio sits 2.2% above nominal at every code and moves by 0.75% from -40
to 105 C. The DAC unit moves from 0.113% to 0.117% of IC over the same range,
so the step stays between 2.93 and 3.06 fF at 1.3 pF.

6. Reading noise, dither and the counter clock
==============================================

A 64-conversion reading of the first release read 1.45 to 4.12 fF rms on the
model, because where the conversion period is a whole number of 20 ns clocks
every conversion samples the same clock phase and one count is about 12 fF of
CS1 - CS2 in a single conversion. The counter now counts on both clock edges
and the RC hold is lengthened by a three-bit dither that an LFSR draws afresh
for every conversion. The record run ``make dither`` (``pwcdc/dither.py``,
typical model with the eight holds of the model bench at tt, 0.5 fF sweep
over full scale with 4 readings a point and the 20 worst points again with 64
readings, standard error about 9% of each figure) was made on commit 7fb6b02
in 108 CPU s. Its cases are given in the following table.

.. list-table::
   :header-rows: 1

   * - Counter and hold
     - Worst rms error
     - Mean error there
     - At CS1 - CS2
     - Worst spread about the mean
   * - Rising edges, no dither (first release)
     - 3.84 fF
     - +0.28 fF
     - +30.0 fF
     - 3.83 fF
   * - Both edges, no dither
     - 1.09 fF
     - +0.19 fF
     - +87.0 fF
     - 1.11 fF
   * - Both edges, built dither
     - 0.43 fF
     - +0.02 fF
     - -43.5 fF
     - 0.47 fF
   * - Both edges, lattice dither of 5 ns steps
     - 0.52 fF
     - -0.05 fF
     - +366.5 fF
     - 0.51 fF

The figure of the first release turned on fractions of a nanosecond of the
period (4.12 fF in CI and 4.09 fF in a fresh clone of the same commit). The
same run moves the model's period through the hold at DTH 0, as shown in the
next table.

.. list-table::
   :header-rows: 1

   * - Period moved by
     - Both edges, no dither
     - Both edges, built dither
   * - 0 ns
     - 1.09 fF
     - 0.43 fF
   * - +1 ns
     - 0.42 fF
     - 0.41 fF
   * - +3 ns
     - 1.29 fF
     - 0.45 fF

Without the dither the worst reading moves between 0.42 and 1.29 fF over
3 ns of period. With the dither it stays within 0.41 to 0.45 fF. The
typical model's own noise of 0.52 fF a conversion already breaks part of the
lock, so the lattice dither reads only about 20% worse than the built
weights here. On the noiseless model of the known-answer test it reads 3.4
times worse.

The reading error against the counter clock was recorded with ``make clock``
(``pwcdc/clock.py``, typical model with the holds of the model bench at tt,
41 clocks from 49.9 to 50.1 MHz, the 11 CS1 - CS2 points of the sweep bench
with 64 readings each and one fixed seed, standard error about 9% of each
figure, 29 CPU s). The worst reading over the 11 points at every fourth clock
is given in the following table. The curve of all 41 clocks is in the
datasheet.

.. list-table::
   :header-rows: 1

   * - Clock
     - Dither on
     - Dither off
   * - 49.900 MHz
     - 0.431 fF
     - 0.281 fF
   * - 49.920 MHz
     - 0.411 fF
     - 0.371 fF
   * - 49.940 MHz
     - 0.375 fF
     - 0.273 fF
   * - 49.960 MHz
     - 0.415 fF
     - 0.539 fF
   * - 49.980 MHz
     - 0.397 fF
     - 0.811 fF
   * - 50.000 MHz
     - 0.401 fF
     - 0.287 fF
   * - 50.020 MHz
     - 0.418 fF
     - 0.359 fF
   * - 50.040 MHz
     - 0.392 fF
     - 0.305 fF
   * - 50.060 MHz
     - 0.377 fF
     - 0.850 fF
   * - 50.080 MHz
     - 0.358 fF
     - 0.266 fF
   * - 50.100 MHz
     - 0.360 fF
     - 0.466 fF

With the dither on the worst reading stays within 0.352 to 0.431 fF over the
whole range. With it off it moves from 0.224 to 1.301 fF (at 49.975 MHz),
past the 1 fF stretch limit, because the period crosses whole numbers of
counting steps as the clock moves. The 11 points miss the worst sensor value
at a given clock (0.287 fF at 50.000 MHz with the dither off, against
1.09 fF from the 0.5 fF sweep of ``make dither``), so the sweep of the clock
is what finds the lock here.

7. Hold dither
==============

Each DTH bit grounds the plate of a gate capacitor on the hold node through a
minimum NMOS switch. ``make holds`` (``benches/blocks/hold.sp`` with
``benches/hold_fixture.spice``, corners from ``benches/blocks/corners.lib``)
runs pwcdc_reset as Magic extracts it from its layout with capacitance. The
eight holds of the drawn reset are given below in ns, from the run of this
release (34 CPU s for the four corners with the extraction). The hold is the
RST fall less the later VO fall of the second of three conversions with codes
7, DTH and 7 - DTH.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - Span
   * - tt
     - 299.18
     - 304.64
     - 311.45
     - 316.61
     - 318.96
     - 324.39
     - 330.87
     - 336.02
     - 36.85
   * - ss_cold
     - 389.43
     - 396.27
     - 404.77
     - 411.26
     - 414.19
     - 421.01
     - 429.11
     - 435.59
     - 46.17
   * - ss_hot
     - 242.45
     - 246.69
     - 251.98
     - 255.99
     - 257.81
     - 262.03
     - 267.06
     - 271.06
     - 28.61
   * - ff_hot
     - 298.89
     - 304.58
     - 311.69
     - 317.06
     - 319.51
     - 325.18
     - 331.94
     - 337.30
     - 38.41

The schematic's holds, from the earlier run of commit e1db8a0, are 9.3 to
14.8% shorter (266.01 ns at tt and DTH 0) and their spans about 3% longer
(29.35 ns at ss_hot). With the drawn holds the fixture first changed the code
only 18 ns after the RST fall at ss_cold, before the hold node had
discharged (19.3 mV), so the changes were moved from 2.55 and 5.60 us to
2.70 and 5.75 us. They now come 168 ns or more after the RST fall.

The drawn span is 28.61 ns at ss_hot, against at least 20 ns (two counting
steps), and 46.17 ns at ss_cold, against at most 100 ns. The bit weights are
1 : 2.24 : 3.62 at every corner, so the eight sums are distinct and
unevenly spaced, and the closest two holds lie 1.82 ns apart (ss_hot). The
open plates still load the hold node by about a quarter of their
capacitance, which lengthens the hold at DTH 0 by about 10 ns against the
first release. At every code change the hold node of the drawn reset is
below 6 uV, moves by at most 1.47 mV (0.58 mV on the schematic) and settles
within about 10 ns, and RST does not move. A code repeated after a change
gives its hold again within 6 ps.

In a copy of the period deck at ss_cold with the code changed from 7 to 2
and from 2 to 5 during the ramps, the step between the two new holds was
16.80 ns, the step of the schematic's table (371.25 - 354.45 ns). The macro's holds lie
about 0.9 ns above the block's, because its VO edges differ from the
fixture's, so the model takes only the code-to-code steps from the block.

8. Drawn macro
==============

The bias and the reset were drawn like the frontend, each by one script that
lists its devices and rows and sources the shared placer and router
(``layout/rows.tcl`` and ``layout/route.tcl``). Each block writes its port
trunks and tracks and its inner trunks to a file, from which
``layout/pwcdc_core.tcl`` finds where its metal4 wires can land. The drawn
device counts are budgeted because every gate finger is a device in every
row. The drawn bias holds 255 MOS against about 250 planned, the reset 31
against at most 60, and the frontend 170.

Period runs at tt (``signoff sim signoff/pwcdc.toml period --corner tt``,
one ngspice thread, one run at a time) set how
the blocks enter the macro rows. The CPU time of one run is given in the
following table.

.. list-table::
   :header-rows: 1

   * - Netlists of the macro rows
     - CPU, s
   * - Frontend extracted, bias and reset schematics, estimated wires (commit 08ae0c1)
     - 26.4
   * - Frontend and reset extracted, bias schematic, extracted top-level wiring (commit c1eae30)
     - 27.9
   * - Frontend, reset and bias extracted, extracted top-level wiring (commit c1eae30)
     - 50.8

With the bias drawn every transistor bench would take about 1.8 times as
long, which would take the whole test far past 180 CPU minutes, so the
macro rows keep the bias as its merged schematic. The drawn bias is judged
by its own row and by the row of the whole macro extracted.

The top level's own extraction in the CI run of commit 5ca03ed holds 76
capacitances. PB, PC and PD couple to no wire of VO1, VO2 or RST there, and
S1 and S2 couple 0.25 fF each to their own channel's trigger output and none
to the other's. S1 and S2 each see 8.9 fF to their grounded shields and
9.4 fF of top-level wiring in all. VO2 carries 21.3 fF of top-level wiring
against 18.1 fF on VO1, because its branch to the reset crosses the axis. In
the whole macro extracted as one cell of the release (CI run of commit
2218f52), PB coupled 0.07 fF and PC 0.33 fF to VO1, VO2, RST and the
steering gates of the frontend, against the about 10 fF at which the
nonlinearity would reach its limit; that sum was not taken again on this
layout, whose core_nonlinearity reads 0.032% (CI run of commit 5ca03ed).

The hold resistor was checked to make thermal noise in ngspice, because the
kit's card marks it with isnoisy=0. In ``benches/blocks/hold_noise.sp`` the
hold node is held 20 mV above the trigger's falling trip by a bench current
through the chain, with the trigger output held low. At tt the schematic's
four segments give 77.5 nV/rtHz at 1 kHz against 77.7 nV/rtHz for 4kTR with
R = 364 kOhm, so the resistor does make its noise. A temporary copy of the
deck on the extracted reset gave 78.0 against 78.2 nV/rtHz. The node
integrates to about 74 uV rms, near kT/C of 0.76 pF, and the decay passes
the trip at 2.2 to 2.8 V/us, so the resistor noise moves the hold by 27 to
32 ps rms, about 0.01% of the hold, far below the counting step of 10 ns.
