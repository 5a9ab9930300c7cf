=====================
pwcdc design review
=====================

1. Findings
===========

The plan was reviewed by reading before any circuit was drawn. Each finding
below was worked into the design, and the table names the row, test or run
that covers it. Rows of the specification are judged by ``signoff run``; the
pending list (``signoff/pending``) names every one that is not met or not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain reference took IC from the node slope and so needed the
       unmeasured node capacitance; an exact circuit read -3.8%.
     - serious
     - IC from the fit of 1/(mid-ramp slope) against the bench capacitance,
       UTP from a slow ramp in the same deck, tumble sensitivity in the trim
       and drift benches.
     - Rows function_tt and function (sweep bench); tests
       ``test_parasitic_capacitance_does_not_move_gain`` and
       ``test_planted_gain_error_is_read``.
   * - R2
     - A one-sided offset DAC had an asymmetric reach and a drift of the same
       sign in every sample.
     - serious
     - Differential DAC of 31 units of the sources' own device, 3 fF a code,
       neutral between codes 15 and 16.
     - Rows trim_range, offset_trimmed and offset_drift; trim bench figure
       step_ff.
   * - R3
     - A single-unit DAC MSB left a 15/16 step of 3.0 +- 0.95 fF.
     - moderate
     - Every bit is built of whole units (merged into R2).
     - Row offset_trimmed over 30 samples and step_ff (trim bench).
   * - R4
     - IC = IBIAS (8 + RTRIM)/16 gave a 6.8 us period at code 0.
     - serious
     - IC = IBIAS (32 + RTRIM)/40.
     - Row conversion_period at RTRIM 0, every corner.
   * - R5
     - The start-up figure could pass on a power-up glitch of the latch.
     - serious
     - first_conversion_us counts only a conversion with VDD in range and
       pulse widths within 5% of the settled ones.
     - Row startup, every corner, as the latest of a clean start and starts
       with the latch set and with S1 at 1.0 V; tests
       ``test_startup_skips_unsettled_conversions`` and
       ``test_startup_needs_supply_in_range``.
   * - R6
     - Source headroom was checked at the wrong corner.
     - moderate
     - Corner ss_hot added; headroom held at both ss corners.
     - Rows function, nonlinearity and conversion_period at ss_cold and
       ss_hot.
   * - R7
     - The reset switch was sized at the wrong corner.
     - moderate
     - Switches sized for 5 kOhm at ss, 105 C, 1.71 V; hold of ten time
       constants at ss_hot.
     - Row reset_residue, every corner.
   * - R8
     - Counter quantization locks to the clock phase.
     - moderate
     - The model carries the clock phase from one conversion to the next
       through the counter's synchronisers.
     - Model tests ``test_period_of_whole_clocks_locks`` and
       ``test_walking_phase_averages``; logic bench cases locked_early,
       locked_late, locked_middle, walking and half_clock; stretch row
       noise_reading (model bench), met with the hold dither of section 7
       and held by a goal at 1 fF.
   * - R9
     - A change of RTRIM undoes the offset trim.
     - moderate
     - The production procedure sets RTRIM first and searches OTRIM again
       after any change.
     - Tests ``test_rtrim_change_searches_again`` and
       ``test_search_needs_rtrim_first``; the trim bench trims at RTRIM 8 and
       prints the offset at RTRIM 0 and 15 with the same code
       (rtrim0_offset_ff, rtrim15_offset_ff, datasheet section 8).

2. Second review
================

A second reading of the plan found four more cases. Each is entered below with
its status in this design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The noise row named no trigger bandwidth, so integrating to 10 MHz or
       to 1 GHz moved the total from 0.74 to 2.1 fF.
     - serious
     - The trigger is biased 5 mV below its static trip point on the
       untripped branch, and its input-referred noise is integrated from
       1 Hz to 1/(2 t), where t is the delay from the static trip point to
       the output edge on the real ramp of the same run.
     - Row noise (noise bench), and the record run ``make jitter``: with
       0.45 uV/rtHz of seeded white noise at a trigger input on a 0.6 V/us
       ramp, 100 edges gave 3.73 ns rms of jitter against 3.83 ns predicted
       from the same band (typical corner, this release's trigger).
   * - S2
     - The production search can keep a wrong code when the period locks to
       the clock, because N1 - N2 then reads about zero.
     - moderate
     - Each search and tumble point is the mean of readings at four clock
       frequencies, 50 MHz times 1 + k/8320 for k from 1 to 4, so the phase
       walks over k whole clocks in a reading near 130 clocks a conversion.
     - Tests ``test_search_at_a_locked_period`` (typical and noiseless
       model, true offset within 2 fF) and
       ``test_one_clock_keeps_a_wrong_code_at_a_locked_period`` (one clock
       keeps a code 3.95 fF off on the noiseless model).
   * - S3
     - Rows that need extracted transistors were judged on the schematic
       only, so a 2 fF coupling from VO1 to S2 would pass.
     - serious
     - A configuration of kind analog for the drawn frontend, with DRC, LVS
       and the sweep and trim benches on the extracted netlist.
     - Configuration ``signoff/pwcdc_frontend.toml`` (DRC, LVS, row
       frontend_function), and every row of ``signoff/pwcdc.toml`` simulates
       the extracted frontend. Its extraction showed a PC coupling that the
       schematic could not (D4).
   * - S4
     - A conversion made before the bias settles can enter the first
       reading after power-up and read X 5% low.
     - moderate
     - pwcdc_counter discards the first whole conversion after the release
       of rst_n and after a stall, so rst_n may be released at any time.
     - Logic bench cases resets and stalls (rows logic_failures and
       logic_checks), the Icarus reset test (row logic_reset), and the
       convert bench, which starts from both nodes at 0 V with rst_n
       released at once (row reading).

3. Changes found in simulation
==============================

The trigger of the plan is a six-transistor Schmitt trigger. Its PMOS pair is
off near the upper trip, so the inverted node was held only by leakage and the
trip depended on the ramp rate. The table below records the change.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - On the real ramp the six-transistor trigger fired 90 to 190 mV above
       its slow-ramp trip point, so the sweep gain read about +5% against
       the +-3% of the typical row.
     - serious
     - A weak PMOS keeper on the inverted node, released by the output, makes
       the trip a static current comparison (trip within 16 mV of the
       slow-ramp value at 0.36 to 0.7 V/us in the block bench).
     - Rows function_tt and function (sweep bench); block bench
       ``benches/blocks/schmitt.sp``.

4. Review of the first cut
==========================

The first transistor cut was reviewed by reading its netlists, benches and
measurement code and by one whole sign-off run in a fresh clone. The table
gives each finding with its state in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The whole test took 405 CPU minutes, because every matched unit was
       its own instance (about 1,200 transistors a conversion).
     - serious
     - Parallel kit units with four common terminals are one instance with
       m=N mult=N, typed out by ``cells/gen_sources.py``.
     - The period bench at tt took 8.2 s of CPU on the merged netlists
       (92.7 s before) for the same period within 0.2%. The block benches
       ``benches/blocks/merged*.sp`` show merged and repeated units within
       1e-7 % at tt, ss_cold and ff_hot, and sigmas of IC1 - IC2 of 0.52%
       and 0.44% over 30 seeds (equal by an F-test at 5%). The time of
       each bench is in doc/notes.rst, section 4.
   * - F2
     - Start-up was shown from a clean power-up only.
     - serious
     - The startup bench also starts with the latch forced set and with S1
       at 1.0 V, each held by a bench switch driven through 5 kOhm until VDD
       is in range.
     - Row startup at every corner (latest of the three starts); the bench
       prints the held voltages at the release.
   * - F3
     - The crossings were run on block benches only.
     - moderate
     - ``make crossings`` runs period, startup and a three-point sweep of
       the whole macro at the three crossings.
     - The crossing record in doc/notes.rst, section 3 (every figure met,
       extracted frontend).
   * - F4
     - The trimmed offset has little margin for extraction.
     - moderate
     - The trim bench prints the largest and smallest local DAC step from
       the five bit weights; the layout interleaves the DAC bits and shields
       S1 and S2.
     - Rows offset_trimmed and trim_range on the extracted frontend, trim
       bench figures step_max_ff and step_min_ff. The local steps fall
       outside the 2.7 to 3.3 fF of the plan (pending row
       ``dac_local_step``).

5. Review of the plan for the drawn frontend
============================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With the layout key set, pwcdc_schmitt and pwcdc_sources no longer
       exist apart from the flat frontend, so the sweep and noise benches
       stop on an unknown subcircuit.
     - serious
     - The sweep takes its static trip point from the macro itself (1 nF on
       S1 and 2 nF on S2, so S1 ramps at about 0.75 mV/us and RST stays
       low until VO1 fires). The noise bench takes its operating points on
       the whole frontend (section 6, D3).
     - Rows function_tt, function, nonlinearity and noise on the extracted
       frontend.
   * - G2
     - Wide drawn source fingers fall in another model bin than the narrow
       mirror units.
     - serious
     - The PB diode, the start-up detector and a new feed of the DAC bias
       are built of exactly the drawn finger (W/L 14/9). The narrow DAC
       units are gated from their own diode line PD (section 6, D2).
     - Block bench ``benches/blocks/sources.sp`` at tt: IC/IBIAS 1.022 over
       the RTRIM codes with a spread of 0.034%, DAC step 3.00 fF at 1.3 pF.
       ``benches/blocks/merged.sp``: IC/IBIAS moves by 0.75% from -40 to
       105 C, DAC step 2.93 to 3.06 fF.
   * - G3
     - The CPU budget did not close.
     - serious
     - Merged netlists; the local steps come from the five bit weights.
     - The CI run of commit d25865d: 129.4 CPU minutes for the whole
       ``make test`` with every row on the extracted frontend and the
       counter, model and flow benches, and the time of each bench in
       doc/notes.rst, section 4.
   * - G4
     - A coupling slip is a poor layout fault.
     - moderate
     - The layout fault is a connectivity slip: one DAC unit of bit 1
       wired to the bit 0 node.
     - Fault entry ``layout_dac_unit_swapped`` in
       ``signoff/pwcdc_frontend.toml``, caught by LVS.
   * - G5
     - Forced start-up states set at 0 V supply are erased within
       nanoseconds.
     - moderate
     - Each forced state is held by a bench switch until VDD is in range,
       and the bench prints the held voltages at the release.
     - Row startup, every corner.

6. Changes found in simulation, second cut
==========================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D2
     - With the sources as wide fingers and the DAC stacks on PB, the DAC
       step read 22.8 fF instead of 3 fF at tt. A 0.42 um pfet carries about
       6 nA/um at the operating point against 0.43 nA/um for a 14 um finger
       (the kit's narrow-width threshold shift), so no stack length near the
       old one fits.
     - serious
     - The DAC units are gated from PD, the gate of parallel DAC stacks in
       pwcdc_bias, fed with IC/8 by one drawn source finger through an NMOS
       mirror (109 stacks and 1:1 then, 27 stacks and 4:1 in the drawn bias,
       so a unit carries IC/864). A unit then carries a fixed share of IC at
       every RTRIM code, and both sides of the ratio are made of like
       devices. An assist device
       pulls PD low at power-up with PB and PC.
     - Block bench ``benches/blocks/sources.sp`` (step 2.99 to 3.00 fF);
       rows trim_range and offset_trimmed.
   * - D3
     - The noise bench moved onto the whole frontend put the trigger on its
       tripped branch in the operating point at ss_cold and ss_hot, even
       with both the output and the inverted node set by ``.nodeset``, so
       the bench stopped there (a whole run in a fresh clone).
     - moderate
     - The noise bench ramps the driven nodes to the bias point, holds them,
       and starts the operating point from every node of that transient. It
       fails off the untripped branch or more than 10 mV from the transient.
       The lone trigger deck of the earlier release sat on the unstable
       middle branch and read the noise low (0.54 fF against 0.59 fF).
     - Row noise, every corner, on the extracted frontend; tests of the
       branch check in ``tests/test_noise.py``.
   * - D4
     - With the drawn frontend in the macro the nonlinearity at tt read
       0.187% against 0.037% on the schematic. The PC track ran beside the
       steering gates (3.3 fF), which kick the cascode gate of the channel
       still ramping when the other trips.
     - moderate
     - PC runs between grounded tracks. Its largest coupling to a switching
       net is 0.47 fF.
     - Row nonlinearity on the extracted frontend (0.021% at tt in a run
       of the sweep bench alone).

7. Review of the plan for dithered readings
===========================================

The plan for the hold dither, the counter on both clock edges and the ratio
was read against the built first release before any of it was built. The
table gives the findings that this work covers. The findings on the drawn
bias, reset and core (H2, H3 and H4) are covered in section 9.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Three adjacent bits of an LFSR shifted once a conversion pass each
       bit through all three weights, so the summed hold is the span times
       the count of ones and a span of two counting steps leaves four start
       phases.
     - serious
     - The LFSR (x^16 + x^15 + x^13 + x^4 + 1) steps three times a
       conversion, so no bit is shared between two draws. The model
       replays the counter's sequence from a random state of it.
     - Model test ``test_counter_sequence_reads_like_independent_draws``
       (at a span of exactly 20 ns the built sequence reads like
       independent draws within 15%, and the once-shifted LFSR more than
       twice as bad); logic bench (the LFSR state at every dth load
       against the reference); tests ``test_lfsr_is_maximal`` and
       ``test_counter_codes_replay_the_lfsr``; ``make dither``.
   * - H5
     - round(2^15 (n1 - n2)/(n1 + n2)) is +32768 for n2 = 0, which wraps to
       -32768 in 16 bits, so a stuck vo2 reads full negative scale. Halves
       round to even in Python.
     - serious
     - pwcdc_ratio holds x at +32767 for n2 = 0, gives 0 for n1 + n2 = 0,
       and raises x_flag where either count is 0. Halves round away from
       zero in the RTL and in the reference.
     - Logic bench: 3,027 operand pairs of pwcdc_ratio against exact
       rounding, with n1 = 0, n2 = 0, both 0, equal counts, ties and the
       largest counts; test ``test_ratio_known_answers``.
   * - L1
     - The period at DTH 7 would move the residue row to the longest hold.
     - minor
     - The period bench reads period_us at DTH 7 and residue_mv at DTH 0.
     - Rows conversion_period and reset_residue; period tests in
       ``tests/test_post.py`` with the two runs swapped in both orders.
   * - L2
     - With both edges counted, a dither span of zero reads about 1.31 fF,
       not the first release's figure.
     - minor
     - The known answer of a zero span is the undithered both-edge counter.
     - Test ``test_zero_span_reads_as_the_undithered_counter`` (1.09 fF at
       the worst point of ``make dither``).
   * - L3
     - A falling-edge count summed on the rising edge leaves a path of half
       a clock.
     - minor
     - Each count is held until it is summed, and the falling-edge count is
       copied to the rising edge by a plain register before the sum.
     - Row flow_slack (stock flow of pwcdc_readout, 5% derate at the slow
       and fast corners).
   * - L4
     - The ratio must finish before the next reading, which is shorter than
       planned (about 5,000 clocks at ff_hot and RTRIM 15).
     - minor
     - x_valid follows valid by a fixed 19 clocks.
     - Logic bench (x_valid exactly 19 clocks after valid).
   * - L5
     - The model must not take the hold at DTH 0 from the reset block
       alone, whose VO edges differ from the macro's.
     - minor
     - The model bench takes the hold at DTH 0 from its own macro run and
       only the seven code-to-code steps from pwcdc_reset alone.
     - Row model_agreement and the model bench figures hold_dth0_ns to
       hold_dth7_ns.

8. Changes found in simulation, dithered readings
=================================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D5
     - The counter changes DTH 120 to 140 ns after RST falls, when the hold
       node was still at 0.2 to 0.56 V. A closing switch kicked it by up to
       30 mV and moved the next hold by 0.1 to 0.4 ns.
     - moderate
     - Two NMOS in series empty the hold node once the trigger has fallen.
       The second opens as the latch sets, so the charging PMOS never
       fights it.
     - ``make holds`` at every corner (hold node below 1 uV at every code
       change, a repeated code within 3 ps); row reset_residue.
   * - D6
     - The first both-edge counter framed its falling-edge counts from the
       rising edge's view of conv_rst, so the falling edge between the RST
       fall and the next rising edge was never counted. n1 + n2 read about
       1 count in 460 low and X about 0.22% high, 0.9 fF at the ends of full
       scale, which set noise_reading at 0.96 to 1.05 fF.
     - serious
     - The falling edge has its own synchroniser of conv_rst. Its counts run
       on, and the rising edge takes each conversion's share as the
       difference of two copies.
     - Test ``test_mean_count_matches_the_edge_times`` (the mean of n1 + n2
       over the clock phase against the summed ramp times, within 0.1
       count a conversion at duties of 0.5 and 0.4); row noise_reading
       and its goal (0.406 to 0.433 fF over the four corners, CI run of
       commit 046cb9c).

9. Review of the plan for the drawn macro
=========================================

The floorplan of the macro was set by reading, before the bias and the
reset were drawn, from the plan and the frontend's port wires (the file of
trunks and tracks that each block script writes). The blocks sit on one
vertical axis with the bias at the top and the reset at the bottom. The
blocks keep to metal1 to metal3 and the macro wiring to metal4 and metal5.
The bias and the frontend are equally wide, and the bias places PB and PD at
the frontend's trunk positions (x = 0 and 0.8 um) so that both lines run
straight down. The reading also found three points that shaped the macro
script. The frontend's PC has no trunk, only a shielded track in the logic
rows, so the script lands on that track at a free trunk slot that it finds
from the frontend's inner trunks. The OTRIM and RST lines leave the frontend
near the axis, where the reset sits, so they move sideways in the gap and
run down over the reset on metal4, while the reset's inputs branch off on
metal5. The DTH ports of the reset are used in one row only, so they get
trunks to the block's edge (the ``edge_ports`` list of the router). The
table gives the findings of the review of the plan and their coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H2
     - Typed out, pwcdc_bias is 414 MOS. Outside the input and PD diodes 156
       remain, and the input diode cannot shrink without moving
       IC = IBIAS (32 + RTRIM)/40, so 150 drawn devices cannot hold it.
     - serious
     - The PD diode is 27 stacks of the same 0.42/18 devices behind a 4:1
       feed mirror (IC/864 a DAC unit). The drawn bias holds 255 MOS,
       budgeted per branch in the header of ``layout/pwcdc_bias.tcl``, with
       no mixed bins: the PB diode, the feed and the start-up detector are
       the drawn source finger.
     - Block bench ``benches/blocks/bias_pd.sp`` (IC/IBIAS at -40, 27 and
       105 C within 0.72% of (32 + RTRIM)/40, the DAC unit 0.67 to 0.70%
       above the 109-stack diode); row bias_function on the extracted bias
       (signoff/pwcdc_bias.toml); row core_function.
   * - H3
     - With both blocks drawn, every transistor run slows down about twofold
       and the whole test passes its 180 CPU minutes.
     - serious
     - A period run at tt on one thread took 26.4 s of CPU with the frontend
       extracted and the other blocks as netlists, 27.9 s with the reset
       also extracted and the top-level wiring, and 50.8 s with the bias
       extracted as well. pwcdc_bias therefore keeps its merged schematic in
       signoff/pwcdc.toml, where its rows say so, and the drawn bias is
       judged by bias_function and core_function; pwcdc_frontend and
       pwcdc_reset keep their layout keys.
     - The CPU time of each bench from the whole run, in doc/notes.rst
       section 4.
   * - H4
     - With the estimated wires removed and only the leaves listed, no macro
       row would see the wiring between the blocks; about 10 fF from PC or
       PB to a net that switches at a trip reaches the nonlinearity limit
       unseen.
     - serious
     - ``make layout`` extracts the macro's own wiring with its couplings
       and writes ``build/layout/pwcdc_core_wired.spice``, the top level
       with that extraction as one more instance, which every macro bench
       includes in place of the pure top level. The core bench runs the
       whole macro extracted as one cell and prints inl_pct, held under a
       goal of 0.5%.
     - Every macro row on the wired top level; row core_function and the
       goal on spec.core_nonlinearity (signoff/pwcdc_core.toml). In the
       whole macro extracted (CI run of commit 2218f52), PB couples 0.07 fF
       and PC 0.33 fF to VO1,
       VO2, RST and the steering gates, and PD none; the top-level wiring
       alone couples none of the three to them.

10. Review of the plan for the self-test and the offset DAC
===========================================================

The plan for the self-test step, the segmented DAC and the redrawn frontend
was read against the release before any of it was built. The table gives
the findings that this work covers, with the row, test or run of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The same netlists already took 140 to 203 CPU minutes against 180,
       and a larger frontend makes every transistor run slower.
     - serious
     - The frontend's MOS count is budgeted per group in the header of
       ``layout/pwcdc_frontend.tcl`` (224 of 250) and the script stops
       over it. A period run at tt was timed with the self-test parts
       drawn beside the binary DAC (20.5 s of CPU) and again on the drawn
       segmented frontend (36.5 s; the release's run took 27.9 s). The
       self-test is one bench of a few conversions a corner.
     - The whole run's CPU with ``/usr/bin/time`` in a fresh clone and each
       bench's time in doc/notes.rst section 4 (282.2 CPU minutes in the CI
       run of commit 5ca03ed); the row cpu_budget stays in
       ``signoff/pending`` while it is over.
   * - J2
     - The start-up bench accepted a conversion within 5% of the last one
       at OTRIM 16, where the DAC is balanced, so the PD line's settling
       after power-up was never seen.
     - serious
     - The start-up bench also powers up at OTRIM 0 and 31, and a
       conversion is valid only once t1 - t2 lies within 1 fF of a settled
       reference at the same code, from the operating point at full supply
       with the reset latch held (notes 1.54). PD is held low until the
       start-up detector trips.
     - Row startup at three codes and every corner: 15.5 to 20.9 us at
       OTRIM 16 over the corners and the three starts, missed at ss_hot and
       ff_hot, and 52.4 to 69.7 us at OTRIM 0 and 31, the latest at ss_hot
       (CI run of commit 5ca03ed), which stand in ``signoff/pending`` with
       three recorded attempts (notes 1.55).
       The datasheet's power-up rule follows the bench.
   * - J3
     - At a 3% spread of the mean step between samples, 44 fF of range and
       the step window cannot both hold.
     - serious
     - The feed and the PD diode grew together: two source fingers into a
       16:4 NMOS mirror of 4/16 units and a 54-stack PD diode. The binding
       need is every local step at most 3.6 fF.
     - Block bench dac_step, 30 samples: mean step spread 1.21%, worst
       sample's range 46.0 fF, steps 2.65 to 3.31 fF; record run of 300
       samples: 2.65 to 3.52 fF; row trim_range (46.80 fF in the worst of 30
       samples, CI run of commit 5ca03ed). The window stays in ``signoff/pending`` (row
       dac_local_step).
   * - J5
     - Bit weights cannot measure a segmented DAC, since codes 8 and 16 are
       different sets of segments.
     - serious
     - The block bench and the trim bench solve code 0, each binary bit
       alone and each thermometer code, and build every code's level from
       the decoder's table (``pwcdc/search.py``). The recorded attempts
       were measured again (notes 1.14).
     - ``tests/test_search.py`` (unequal segments, known answer); block
       bench dac_step; the trim bench's step figures.
   * - Lesser
     - An ST-low offset row against a netlist without the self-test parts
       would see floating plate wiring and a singular operating point.
     - moderate
     - No such row. Every locked row runs with ST low and both plates in
       place, the S2 plate on a switch held off.
     - Every row of signoff/pwcdc.toml on the extracted frontend.
   * - Lesser
     - A metal4 or metal5 trunk over one self-test plate couples straight
       onto S1.
     - moderate
     - The macro script keeps its metal4 and metal5 off both capacitors
       (keep-outs in the frontend's port file) and stops if a wire
       crosses one.
     - ``make layout``; DRC and LVS of pwcdc_core.
   * - Lesser
     - A short self-test switch leaks at ff_hot into the floating plate
       over a ramp.
     - moderate
     - The switches are 0.42/1 NMOS.
     - Row selftest_step at ff_hot (115.7 fF at ff_hot); the planted fault
       with the switch's source off VSS.

11. Changes found in simulation, segmented DAC
==============================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D7
     - Segment 6's output had 12.5 fF to RST, and the DAC stepped back
       30 fF at code 24. Benches read from 0 V.
     - serious
     - DAC switches in their own row. Benches read after an RST fall.
     - Rows trim_range and trim_step_min.
   * - D8
     - The start-up figures at OTRIM 16 came from the schematic bias, and the
       drawn bias misses the row.
     - moderate
     - The documents say so.
     - Row startup, in ``signoff/pending``.
