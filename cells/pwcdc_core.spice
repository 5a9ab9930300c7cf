* ============================================================================
* pwcdc_core.spice     macro top level with estimated wire loads
* ============================================================================

.subckt pwcdc_core VDD VSS IBIAS S1 S2 RTRIM0 RTRIM1 RTRIM2 RTRIM3
+ OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 DTH0 DTH1 DTH2 VO1 VO2 RST

XBIAS VDD VSS IBIAS RTRIM0 RTRIM1 RTRIM2 RTRIM3 PB PC PD pwcdc_bias
XFE   VDD VSS PB PC PD RST S1N S2N VO1 VO2 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4
+     pwcdc_frontend
XRST  VDD VSS VO1 VO2 DTH0 DTH1 DTH2 RST pwcdc_reset

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* The frontend's own wiring comes from its extraction. The top level is not
* drawn, so the wires between the blocks and to the pins stay estimates.
* Bias lines run about 100 um from the bias block to the sources.
CWPB  PB  VSS 15f
CWPC  PC  VSS 15f
* Trigger outputs and RST reach the other blocks and the pins.
CWVO1 VO1 VSS 20f
CWVO2 VO2 VSS 20f
CWRST RST VSS 25f
* Dither pins to the reset block, about 100 um each.
CWDTH0 DTH0 VSS 10f
CWDTH1 DTH1 VSS 10f
CWDTH2 DTH2 VSS 10f
* Sensor pins to the frontend, 50 um of metal 2 and a pad-side via stack.
RWS1  S1  S1N 5
RWS2  S2  S2N 5
CWS1  S1N VSS 10f
CWS2  S2N VSS 10f

.ends pwcdc_core
