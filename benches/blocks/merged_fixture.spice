* ============================================================================
* merged_fixture.spice  merged and repeated ramp chains on held nodes
* ============================================================================

* ----------------------------------------------------------------------------
* Chains
* ----------------------------------------------------------------------------
* Both netlist pairs define pwcdc_bias and pwcdc_sources under the same
* names, so each pair is read inside a wrapper that keeps its definitions
* local. The repeated pair comes from gen_sources.py --repeated.
.subckt chain_merged VDD VSS IBIAS RTRIM0 RTRIM1 RTRIM2 RTRIM3
+ OTB0 OTB1 OTB2 OTB3 OTB4 S1 S2
.include ../../cells/pwcdc_bias.spice
.include ../../cells/pwcdc_sources.spice
Xbias     VDD VSS IBIAS RTRIM0 RTRIM1 RTRIM2 RTRIM3 PB PC PD pwcdc_bias
Xsources  VDD VSS PB PC PD VSS VSS VSS OTB0 OTB1 OTB2 OTB3 OTB4 S1 S2 pwcdc_sources
.ends chain_merged

.subckt chain_repeated VDD VSS IBIAS RTRIM0 RTRIM1 RTRIM2 RTRIM3
+ OTB0 OTB1 OTB2 OTB3 OTB4 S1 S2
.include ../../build/gen_repeated/pwcdc_bias.spice
.include ../../build/gen_repeated/pwcdc_sources.spice
Xbias     VDD VSS IBIAS RTRIM0 RTRIM1 RTRIM2 RTRIM3 PB PC PD pwcdc_bias
Xsources  VDD VSS PB PC PD VSS VSS VSS OTB0 OTB1 OTB2 OTB3 OTB4 S1 S2 pwcdc_sources
.ends chain_repeated

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.param ibias = 0.75u
.param vnode = 0.6

Vsupply         vdd             0   {vdd}
Ibias_merged    0  ibias_merged     {ibias}
Ibias_repeated  0  ibias_repeated   {ibias}

* ----------------------------------------------------------------------------
* Trim pins, RTRIM 8 and OTRIM 16
* ----------------------------------------------------------------------------
* Both chains share the pins. OTBk is the inverse of OTRIMk.
Vrtrim0   rtrim0  0  dc 0
Vrtrim1   rtrim1  0  dc 0
Vrtrim2   rtrim2  0  dc 0
Vrtrim3   rtrim3  0  dc {vdd}
Votb0     otb0    0  dc {vdd}
Votb1     otb1    0  dc {vdd}
Votb2     otb2    0  dc {vdd}
Votb3     otb3    0  dc {vdd}
Votb4     otb4    0  dc 0

* ----------------------------------------------------------------------------
* Chains under test
* ----------------------------------------------------------------------------
* RST, VO1 and VO2 are tied low inside the wrappers, so each source feeds
* its node.
Xmerged    vdd 0 ibias_merged rtrim0 rtrim1 rtrim2 rtrim3
+          otb0 otb1 otb2 otb3 otb4 s1_merged s2_merged chain_merged
Xrepeated  vdd 0 ibias_repeated rtrim0 rtrim1 rtrim2 rtrim3
+          otb0 otb1 otb2 otb3 otb4 s1_repeated s2_repeated chain_repeated

* ----------------------------------------------------------------------------
* Held nodes
* ----------------------------------------------------------------------------
Vmerged1    s1_merged    0  {vnode}
Vmerged2    s2_merged    0  {vnode}
Vrepeated1  s1_repeated  0  {vnode}
Vrepeated2  s2_repeated  0  {vnode}
