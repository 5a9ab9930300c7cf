* ============================================================================
* pwcdc_schmitt.spice    Schmitt trip detector for one sensor node
* ============================================================================

.subckt pwcdc_schmitt VDD VSS IN OUT

* ----------------------------------------------------------------------------
* Pull-down stack, sets UTP
* ----------------------------------------------------------------------------

* W/L of 1/16 limits the crowbar through M3 on the ramp, and its area keeps
* its share of UTP mismatch below 1 mV
XM1 nmid IN   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=16  ad=0.29 as=0.29 pd=2.58 ps=2.58
* its threshold enters UTP directly, so 4 um2 of gate
XM2 outb IN   nmid VSS sky130_fd_pr__nfet_01v8 w=1 l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 4x the W/L of M1 puts UTP near 2/3 VDD
XM3 VDD  outb nmid VSS sky130_fd_pr__nfet_01v8 w=1 l=4.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Pull-up stack, sets LTP
* ----------------------------------------------------------------------------

* Wide and short, because their subthreshold current is all that holds outb
* high at UTP. A weaker hold makes the trip lag further on a fast ramp.
XM4 pmid IN   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 outb IN   pmid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* against M4, places LTP between 0.5 and 0.8 V
XM6 VSS  outb pmid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------

* L 0.5 keeps leakage low at ff 105 C and still drives 25 fF in under 5 ns
XM7 OUT  outb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice the width of M7 for even edges
XM8 OUT  outb VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends pwcdc_schmitt
