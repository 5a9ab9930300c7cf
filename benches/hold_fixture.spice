* ============================================================================
* hold_fixture.spice   pwcdc_reset alone with its loads and pin drivers
* ============================================================================
* Expects .param vdd vddd dth, the device models and pwcdc_reset from the
* including deck. Run at least 9 us of transient.
*
* Three conversions start 3 us apart, with DTH codes 7, dth and 7 - dth. The
* hold of conversion k is the k-th fall of v(rst) minus the k-th fall of
* v(vo2), both at vdd/2, because VO2 falls last and its fall clears the
* latch. The second hold is the hold of code dth, with every open plate
* switched off once before, as in continuous conversion. The code changes at
* 2.70 us and 5.75 us, early in the ramp as the counter changes it, and
* v(xrst.hold) shows the hold node at each change.

* ----------------------------------------------------------------------------
* Supply and block
* ----------------------------------------------------------------------------

VDD  VDD 0 {vdd}
XRST VDD 0 VO1 VO2 DTH0 DTH1 DTH2 RST pwcdc_reset

* ----------------------------------------------------------------------------
* Trigger outputs
* ----------------------------------------------------------------------------
* VO1 rises at the end of its ramp and VO2 50 ns later. Both fall about 25 ns
* after RST rises, when the nodes have discharged to the lower trip point.

VTR1 VO1_DRIVE 0 PULSE(0 {vdd} 2.000u 2n 2n 88n 3u)
VTR2 VO2_DRIVE 0 PULSE(0 {vdd} 2.050u 2n 2n 43n 3u)
RTR1 VO1_DRIVE VO1 5k
RTR2 VO2_DRIVE VO2 5k
CTR1 VO1       0   30f
CTR2 VO2       0   30f

* ----------------------------------------------------------------------------
* Sensor nodes and reset switches
* ----------------------------------------------------------------------------
* Each node ramps to about 1.2 V at 1 uA and is left alone while RST is high,
* as the frontend steers its current away.

.subckt hold_node NODE VSS RST
IRAMP VSS   NODE  PULSE(0 1u 0 2n 2n 2.0u 3u)
CPIN  NODE  VSS   0.3p
RSER  NODE  PLATE 1k
CSEN  PLATE VSS   1.4p
XSW   NODE  RST   VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends hold_node

XN1  S1 0 RST hold_node
XN2  S2 0 RST hold_node
.ic v(s1)=0 v(s2)=0

* steering gates 10 fF, wire and pin 35 fF
CRST RST 0 45f

* ----------------------------------------------------------------------------
* DTH pins from the host rail, 5 kOhm source and pad load
* ----------------------------------------------------------------------------

.param dth_level0 = {vddd*(floor(dth/1)-2*floor(dth/2))}
.param dth_level1 = {vddd*(floor(dth/2)-2*floor(dth/4))}
.param dth_level2 = {vddd*(floor(dth/4)-2*floor(dth/8))}
VDTH0 DD0 0 PWL(0 {vddd} 2.70u {vddd} 2.702u {dth_level0} 5.75u {dth_level0} 5.752u {vddd-dth_level0})
VDTH1 DD1 0 PWL(0 {vddd} 2.70u {vddd} 2.702u {dth_level1} 5.75u {dth_level1} 5.752u {vddd-dth_level1})
VDTH2 DD2 0 PWL(0 {vddd} 2.70u {vddd} 2.702u {dth_level2} 5.75u {dth_level2} 5.752u {vddd-dth_level2})
RDTH0 DD0 DTH0 5k
RDTH1 DD1 DTH1 5k
RDTH2 DD2 DTH2 5k
CDTH0 DTH0 0 50f
CDTH1 DTH1 0 50f
CDTH2 DTH2 0 50f
