=================
pwcdc design notes
=================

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
trigger fired, so the conversion lost an edge. Both came from time steps that
were too loose for the bistable latch. Gear integration with reltol=1e-4 and
trtol=1 at a 10 ns maximum step gives pulse widths within 0.1 ns of a 1 ns-step
run (three single conversions at tt, compared once), at 40% of its run time.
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
