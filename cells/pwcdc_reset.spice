* ============================================================================
* pwcdc_reset.spice : self-reset latch, RC hold and RST driver
* ============================================================================

.subckt pwcdc_reset VDD VSS VO1 VO2 DTH0 DTH1 DTH2 RST

* ----------------------------------------------------------------------------
* Muller C-element
* ----------------------------------------------------------------------------
* Static majority of VO1, VO2 and its own state, so no node fights a keeper
* and either power-up state resolves as soon as the inputs agree.

* set when both high
XN1  latch_n VO1   set_a  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, speed is not critical
XN2  set_a   VO2   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XN3  latch_n latch keep_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XN4  keep_n  VO1   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XN5  keep_n  VO2   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum

* cleared when both low
XP1  latch_n VO1   clear_a VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ l=0.3, at l=0.15 a PMOS leaks 90 nA/um at ff_hot
XP2  clear_a VO2   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XP1
XP3  latch_n latch keep_p  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XP1
XP4  keep_p  VO1   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XP1
XP5  keep_p  VO2   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XP1

* state
XN6  latch   latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
XP6  latch   latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ twice the NMOS

* ----------------------------------------------------------------------------
* RC hold
* ----------------------------------------------------------------------------
* The PMOS charges the hold node within a few ns when the latch sets. When it
* clears, the node decays through the resistor alone, which sets the hold.

XP7  hold    latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ charges 0.8 pF within 10 ns of the set
XN7  decay   latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ a few kOhm, small against the resistor

* hold resistor, about 360 kOhm
XR1  hold    rc_1    VSS sky130_fd_pr__res_high_po w=0.35 l=90   $ narrowest width for least area, 90 kOhm a segment
XR2  rc_1    rc_2    VSS sky130_fd_pr__res_high_po w=0.35 l=90   $ as XR1
XR3  rc_2    rc_3    VSS sky130_fd_pr__res_high_po w=0.35 l=90   $ as XR1
XR4  rc_3    decay   VSS sky130_fd_pr__res_high_po w=0.35 l=90   $ as XR1

* The gate capacitor stays in inversion down to the trip point, so the
* decay is close to a single RC.
XC1  VSS     hold    VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ about 0.8 pF, 250 ns hold with 360 kOhm

* ----------------------------------------------------------------------------
* Hold dither
* ----------------------------------------------------------------------------
* Each DTH bit grounds the plate of one more gate capacitor on the hold node.
* The capacitors charge with the hold node while the latch is set, so a code
* change lengthens only the holds that follow. An open plate follows the
* hold node and still loads it by about a quarter of its capacitance, which
* the hold at DTH 0 includes.
* The weights run about 1 : 2.2 : 3.6 rather than 1 : 2 : 4. Binary weights
* put all eight holds on one step, and where that step is half a counting
* step the conversions start at only two clock phases.
* The switch gates take the pins directly. Their sources sit at VSS, so a
* pin driven from a host rail 0.18 V above or below VDD still turns them
* fully on or off.

XN12 dither_0 DTH0    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, below 1 ns with the largest plate
XN13 dither_1 DTH1    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN12
XN14 dither_2 DTH2    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN12
XC2  dither_0 hold    dither_0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ weight 1, 4.3 ns at ss_hot keeps the span 47% over 20 ns
XC3  dither_1 hold    dither_1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=2 ad=0.957 as=0.957 pd=7.18 ps=7.18     $ weight 2.2, off the binary step
XC4  dither_2 hold    dither_2 VSS sky130_fd_pr__nfet_01v8 w=5.4 l=2 ad=1.566 as=1.566 pd=11.38 ps=11.38   $ weight 3.6, off the binary step

* ----------------------------------------------------------------------------
* Schmitt trigger on the hold node
* ----------------------------------------------------------------------------
* The falling trip sits near 0.75 V at tt and higher at ff_hot, which
* offsets the longer RC there. Long NMOS inputs limit the crowbar current
* while the hold node decays through the trip region.

XN8  trip_a  hold    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, limits crowbar
XN9  trip_n  hold    trip_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as XN8
XN10 VDD     trip_n  trip_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rising hysteresis
XP8  trip_b  hold    VDD    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ strong against XN8, raises the falling trip
XP9  trip_n  hold    trip_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ as XP8
XP10 VSS     trip_n  trip_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, a strong one pulls the falling trip down

* Once the trigger has fallen, XN15 and XN16 empty the hold node, so the node
* is at 0 V before the DTH code changes early in the next ramp. A plate
* switched off while the node still held a few hundred mV would carry a
* charge into the next hold. XN16 opens as the latch sets, so XP7 charges the
* node without a fight.
XN15 hold    trip_n  empty  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the node within about 20 ns
XN16 empty   latch_n VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XN15

* ----------------------------------------------------------------------------
* RST driver
* ----------------------------------------------------------------------------

XN11 RST     trip_n  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ about 2 ns fall into 60 fF
XP11 RST     trip_n  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58          $ twice the NMOS

.ends pwcdc_reset
