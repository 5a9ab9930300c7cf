==================
pwcdc design notes
==================

1. Design failures
==================

Each failure met while the first transistor cut was built is listed with its
cause and fix, in the order it was found.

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
both sources held mid-ramp, so the source deck raises the iteration limit
(itl1=1000). A DC sweep of the trigger input jumped to the upper branch inside
the hysteresis at 0.58 V, so the static trip point comes from a 1 ms ramp, as
in the sweep bench. The input-referred noise taken at the trigger output was
meaningless, because the output inverter is saturated there. It is taken at
the inverted node instead.

1.9 Narrow DAC units against wide source fingers
------------------------------------------------

The sources were redrawn as eight fingers of W/L 14/9 a channel, so that the
drawn frontend holds few devices, and the PB diode was built of the same
finger. With the DAC stacks of W/L 0.42/18 still on PB the DAC step read
22.8 fF instead of 3 fF at tt. At the operating point a 0.42 um pfet carries
about 6 nA/um against 0.43 nA/um for a 14 um finger, because the kit shifts
the threshold of narrow devices by over 100 mV. The DAC units are now gated
from their own line PD, the gate of 109 parallel DAC stacks in pwcdc_bias,
which one source finger feeds with IC/8 through an NMOS mirror. The step is
2.99 to 3.00 fF at 1.3 pF over all codes, and IC/IBIAS moves by 0.034% over
the RTRIM codes (block bench ``benches/blocks/sources.sp`` at tt).

1.10 Noise bench operating point inside the hysteresis
------------------------------------------------------

When the noise bench held S1 and S2 mid-ramp on the whole frontend, the
operating point put both triggers on their tripped branch, since 0.6 V lies
inside the hysteresis. The sources were steered to the dump and the bench
read 0.5 pA of ramp current and 16,000 fF of noise. Setting the trigger
outputs low with ``.nodeset`` mended the source deck at tt. The trigger deck
on the frontend still solved onto the tripped branch at ss_cold and ss_hot in
a whole run, so the bench keeps its lone trigger and source decks on the
schematic for now (pending row ``noise_on_frontend``).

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


4. Run time
===========

The whole ``.ci/run`` of this release took 8.2 minutes on 8 cores and 46 CPU
minutes (user and system) in a fresh clone, against 67 minutes and 405 CPU
minutes for the first cut. Merging the parallel kit units cut the period
bench at tt from 92.7 s to 8.2 s of CPU for the same period within 0.2%.
The configuration of the drawn frontend (layout, DRC, LVS, extraction, the
row frontend_function at four corners and its fault) took 1.6 minutes and
5.7 CPU minutes in a fresh clone. The time of each bench has not been
recorded apart yet, and the macro rows do not yet simulate the extracted
frontend, which took 98 s of CPU for the frontend bench at tt.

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
