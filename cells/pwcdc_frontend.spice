* ============================================================================
* pwcdc_frontend.spice  charging sources, triggers and reset switches
* ============================================================================

.subckt pwcdc_frontend VDD VSS PB PC PD RST S1 S2 VO1 VO2
+ OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 ST

* ----------------------------------------------------------------------------
* Charging sources and offset DAC
* ----------------------------------------------------------------------------
XSRC VDD VSS PB PC PD RST VO1 VO2 OTB0 OTB1 OTB2 OTB3 OTB4 S1 S2 pwcdc_sources

* ----------------------------------------------------------------------------
* Triggers
* ----------------------------------------------------------------------------
XTRIG1 VDD VSS S1 VO1 pwcdc_schmitt
XTRIG2 VDD VSS S2 VO2 pwcdc_schmitt

* ----------------------------------------------------------------------------
* Reset switches
* ----------------------------------------------------------------------------
* 3.3 kOhm at ss, 105 C, 1.71 V; small gate to keep the release kick low
XMR1 S1 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMR2 S2 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ----------------------------------------------------------------------------
* OTRIM input inverters on VDD
* ----------------------------------------------------------------------------
* Long PMOS, because the pins may sit 0.18 V under VDD and l=0.15 leaks at 105 C.
XMN0 OTB0 OTRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP0 OTB0 OTRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN1 OTB1 OTRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 OTB1 OTRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 OTB2 OTRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 OTB2 OTRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3 OTB3 OTRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 OTB3 OTRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4 OTB4 OTRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4 OTB4 OTRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Self-test input buffer on VDD
* ----------------------------------------------------------------------------
* The first stage is sized like the OTRIM inverters, for a pin 0.18 V off VDD.
XMSN1 STB  ST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP1 STB  ST  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
* full swing at its input, so minimum devices do
XMSN2 STON STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP2 STON STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Self-test capacitors
* ----------------------------------------------------------------------------
* 7 x 7 um of MIM, about 100 fF (0.5 g) at 2 fF/um2, top plate on the node.
* The capacitor on S2 and its switch, held off, balance the idle load of S1.
XCST1 S1 BP1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCST2 S2 BP2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Long, because a short switch leaks at ff_hot into the floating plate over
* the ramp. It needs no speed, since even 20 kOhm settles 100 fF in 2 ns.
XMST1 BP1 STON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMST2 BP2 VSS  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends pwcdc_frontend
