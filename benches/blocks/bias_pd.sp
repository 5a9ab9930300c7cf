* pwcdc DAC gate bias PD block testbench, tt
* ============================================================================
* bias_pd.sp          DAC unit current on PD and its power-up settling
* ============================================================================
.lib corners.lib tt
.option reltol=1e-5 itl1=500 itl2=500 method=gear chgtol=1e-15
.include ../../cells/pwcdc_bias.spice
.include ../../cells/pwcdc_sources.spice

* ----------------------------------------------------------------------------
* PD diode of the release
* ----------------------------------------------------------------------------
* 27 stacks of 2 x 0.42/18 behind one source finger and a 4:1 mirror of
* 1/4 units. It hangs on the PB and PC of the bias under test.
.subckt pd_release VDD VSS PB PC PD
Xfeed    feedc  PB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=14 l=9 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ one source finger, IC/8
Xfeedcas feed   PC    feedc  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the channel cascode
Xfeedn   feed   feed  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
Xfeedm   PD     feed  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ IC/32 into 27 stacks
Xpd0     pdm1   PD    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=27 mult=27
Xpd1     PD     PD    pdm1   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=27 mult=27
.ends pd_release

* ----------------------------------------------------------------------------
* Channel source and DAC unit copies
* ----------------------------------------------------------------------------
* One channel's source and cascode into a node held at mid-ramp. A DAC unit
* stack returns to the source finger drain through a follower, as a
* switched-in unit does in the frontend.
.subckt probe VDD PB PC PD A w=1.26
Xsrc     A      PB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=14 l=9 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=8 mult=8   $ the frontend's eight fingers
Xcas     node   PC    A      VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ and its cascode
Vnode    node   0     {vnode}
Xunit0   um     PD    VDD    VDD  sky130_fd_pr__pfet_01v8 w={w} l=18 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
Xunit1   ud     PD    um     VDD  sky130_fd_pr__pfet_01v8 w={w} l=18 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
Vunit    ud     uf    0
Eunit    uf     0     A      0    1
.ends probe

* ----------------------------------------------------------------------------
* Supply, bias and pins
* ----------------------------------------------------------------------------
* The supply and RTRIM3 ramp over 10 us in the power-up runs. The OTB pins
* follow VDD or stay low, for OTRIM 0 and 31.
.param vnode = 0.5 otb = 1

Vsupply   vdd     0      dc {vdd} pwl(0 0 10u {vdd})
Ibias     0       ibias  0.75u
Vrtrim0   rtrim0  0      0
Vrtrim1   rtrim1  0      0
Vrtrim2   rtrim2  0      0
Vrtrim3   rtrim3  0      dc {vdd} pwl(0 0 10u {vdd})
Eotb      otb     0      vdd    0    {otb}
Vlow      low     0      0

* ----------------------------------------------------------------------------
* Bias and DAC under test, the release's PD diode beside them
* ----------------------------------------------------------------------------
Xbias     vdd 0 ibias rtrim0 rtrim1 rtrim2 rtrim3 pb pc pd pwcdc_bias
Xsources  vdd 0 pb pc pd low low low otb otb otb otb otb s1 s2 pwcdc_sources
Vnode1    s1      0      {vnode}
Vnode2    s2      0      {vnode}
Xrelease  vdd 0 pb pc pd_release pd_release
Xnew      vdd pb pc pd         a_new     probe w=1.26
Xold      vdd pb pc pd_release a_release probe w=0.42

.control
set num_threads=1
set noaskquit

* A failed op would otherwise fall back to a short transient and return its
* unsettled state. A zero optran step turns that fallback off.
optran 1 1 1 0 10u 0
let v_dd = @vsupply[dc]
let i_bias = @ibias[dc]

* ----------------------------------------------------------------------------
* Ratio and DAC unit over temperature, RTRIM 0, 8 and 15
* ----------------------------------------------------------------------------
* Units are given in IC/864, the unit that sets the 3 fF step.
compose celsius values -40 27 105
let point = 0
foreach suffix cold room hot
  let t = celsius[point]
  option temp=$&t
  foreach code 0 8 15
    let b0 = $code - 2 * floor($code / 2)
    let b1 = floor($code / 2) - 2 * floor($code / 4)
    let b2 = floor($code / 4) - 2 * floor($code / 8)
    let p0 = b0 * v_dd
    let p1 = b1 * v_dd
    let p2 = b2 * v_dd
    alter vrtrim0 dc = $&p0
    alter vrtrim1 dc = $&p1
    alter vrtrim2 dc = $&p2
    let p3 = floor($code / 8) * v_dd
    alter vrtrim3 dc = $&p3
    op
    let ic = i(v.xnew.vnode)
    let ratio = ic / i_bias
    let ratio_error_pct = 100 * (ratio * 40 / (32 + $code) - 1)
    let unit_release_x864 = 864 * i(v.xold.vunit) / ic
    let unit_new_x864 = 864 * i(v.xnew.vunit) / ic
    echo "ic_over_ibias_rtrim{$code}_$suffix = $&ratio"
    echo "ic_error_pct_rtrim{$code}_$suffix = $&ratio_error_pct"
    echo "dac_unit_release_x864_rtrim{$code}_$suffix = $&unit_release_x864"
    echo "dac_unit_new_x864_rtrim{$code}_$suffix = $&unit_new_x864"
  end
  let point = point + 1
end

* ----------------------------------------------------------------------------
* PD settling after power-up, OTRIM 0 and 31
* ----------------------------------------------------------------------------
* The DAC offset is read as c_node (I2 - I1) / IC with the 1.29 pF node of
* the trim bench, against the operating point at full supply.
option temp=27
setplot const
let c_node = 1.29e-12
let settle_us = vector(2)
let settled_ff = 0
let index = 0
foreach level 1 0
  alterparam otb = $level
  reset
  op
  let const.settled_ff = 1e15 * const.c_node * (i(vnode2) - i(vnode1)) / ((i(vnode1) + i(vnode2)) / 2)
  tran 20n 50u uic
  let offset = 1e15 * const.c_node * (i(vnode2) - i(vnode1)) / ((i(vnode1) + i(vnode2)) / 2)

  * The last time point more than 1 fF off, so a run that never settles
  * reads its own length
  let target = const.settled_ff
  let above = abs(offset - target) gt 1
  let const.settle_us[const.index] = 1e6 * vecmax(time * above)
  setplot const
  destroy all
  let index = index + 1
end
let pd_settle_otrim0_us = settle_us[0]
let pd_settle_otrim31_us = settle_us[1]
echo "pd_settle_otrim0_us = $&pd_settle_otrim0_us"
echo "pd_settle_otrim31_us = $&pd_settle_otrim31_us"
.endc

.end
