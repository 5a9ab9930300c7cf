* ============================================================================
* pwcdc_core.spice     macro top level
* ============================================================================

.subckt pwcdc_core VDD VSS IBIAS S1 S2 RTRIM0 RTRIM1 RTRIM2 RTRIM3
+ OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 DTH0 DTH1 DTH2 ST VO1 VO2 RST

XBIAS VDD VSS IBIAS RTRIM0 RTRIM1 RTRIM2 RTRIM3 PB PC PD pwcdc_bias
XFE   VDD VSS PB PC PD RST S1 S2 VO1 VO2 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4
+     ST pwcdc_frontend
XRST  VDD VSS VO1 VO2 DTH0 DTH1 DTH2 RST pwcdc_reset

.ends pwcdc_core
