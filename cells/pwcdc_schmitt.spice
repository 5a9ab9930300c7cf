* ============================================================================
* pwcdc_schmitt.spice    Schmitt trip detector for one sensor node
* ============================================================================

* Six-transistor Schmitt trigger (M1 to M6), a keeper on outb (M9) and an
* output inverter (M7, M8).

.subckt pwcdc_schmitt VDD VSS IN OUT

* ----------------------------------------------------------------------------
* Pull-down stack, sets UTP
* ----------------------------------------------------------------------------

* against M3 puts UTP near 2/3 VDD, and a longer one would cut the crowbar
* but slow the trip
XM1 nmid IN   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=2.3  ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide for a sharp turn-on at the trip, 2 um2 of gate
XM2 outb IN   nmid VSS sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
* its threshold moves UTP almost one to one, hence 2.8 um2 of gate
XM3 VDD  outb nmid VSS sky130_fd_pr__nfet_01v8 w=1.4  l=2    ad=0.41 as=0.41 pd=3.38 ps=3.38

* ----------------------------------------------------------------------------
* Pull-up stack, sets LTP
* ----------------------------------------------------------------------------

* off near UTP, so they only set LTP and small gates keep the input light
XM4 pmid IN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 outb IN   pmid VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
* against M4, places LTP between 0.48 and 0.64 V
XM6 VSS  outb pmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Keeper
* ----------------------------------------------------------------------------

* The pull-up pair is off at UTP, and without M9 outb would float and the
* trip would lag on a fast ramp. M9 holds outb up with a static current,
* which makes the trip a current comparison. Its gate is on OUT, so it lets
* go once the trigger fires and draws nothing while the node is held high.
* Its current mismatch is the largest share of UTP sigma, hence 4.8 um2.
XM9 outb OUT  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.2  l=4    ad=0.35 as=0.35 pd=2.98 ps=2.98

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------

* minimum gates, because outb capacitance sets the trip delay
XM7 OUT  outb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* twice the width of M7 for even edges
XM8 OUT  outb VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends pwcdc_schmitt
