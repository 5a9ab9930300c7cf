* pwcdc DAC gate bias PD block testbench, tt
* ============================================================================
* bias_pd.sp          PD diode of fewer stacks against the 109-stack one
* ============================================================================
.lib corners.lib tt
.option reltol=1e-5 itl1=500 itl2=500
.include ../../cells/pwcdc_bias.spice

* ----------------------------------------------------------------------------
* First PD diode
* ----------------------------------------------------------------------------
* The feed and PD diode as first typed out: one source finger into five
* NMOS units, mirrored 1:1 into 109 DAC stacks. It hangs on the PB and PC
* of the bias under test and has no start-up pull-down of its own.
.subckt pd_first VDD VSS PB PC PD
Xfeed    feedc  PB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=14 l=9 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ one source finger, IC/8
Xfeedcas feed   PC    feedc  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the channel cascode
Xfeedn   feed   feed  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5   $ five units, about 19 nA each
Xfeedm   PD     feed  VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5   $ 1:1, the PD diode takes IC/8
Xpd0     pdm1   PD    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=109 mult=109   $ 109 DAC stacks, IC/872 each
Xpd1     PD     PD    pdm1   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=109 mult=109
.ends pd_first

* ----------------------------------------------------------------------------
* Channel source and DAC unit copies
* ----------------------------------------------------------------------------
* One channel's source and cascode into a node held at mid-ramp. A DAC unit
* stack on each PD line returns to the source finger drain through a
* follower, as a switched-in unit does in the frontend.
.subckt probe VDD PB PC PD A
Xsrc     A      PB    VDD    VDD  sky130_fd_pr__pfet_01v8 w=14 l=9 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=8 mult=8   $ the frontend's eight fingers
Xcas     node   PC    A      VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ and its cascode
Vnode    node   0     {vnode}
Xunit0   um     PD    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ one DAC stack, as in the frontend
Xunit1   ud     PD    um     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vunit    ud     uf    0
Eunit    uf     0     A      0    1
.ends probe

* ----------------------------------------------------------------------------
* Supply, bias and trim pins
* ----------------------------------------------------------------------------
.param vnode = 0.5

Vsupply   vdd     0      {vdd}
Ibias     0       ibias  0.75u
Vrtrim0   rtrim0  0      0
Vrtrim1   rtrim1  0      0
Vrtrim2   rtrim2  0      0
Vrtrim3   rtrim3  0      {vdd}

* ----------------------------------------------------------------------------
* Bias under test and the first PD diode on its PB and PC
* ----------------------------------------------------------------------------
Xbias     vdd 0 ibias rtrim0 rtrim1 rtrim2 rtrim3 pb pc pd pwcdc_bias
Xfirst    vdd 0 pb pc pd_first pd_first
Xnew      vdd pb pc pd       a_new   probe
Xold      vdd pb pc pd_first a_first probe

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
compose celsius values -40 27 105
let point = 0
foreach suffix cold room hot
  let t = celsius[point]
  option temp=$&t
  foreach code 0 8 15
    let b0 = $code - 2 * floor($code / 2)
    let b1 = floor($code / 2) - 2 * floor($code / 4)
    let b2 = floor($code / 4) - 2 * floor($code / 8)
    let b3 = floor($code / 8)
    let p0 = b0 * v_dd
    let p1 = b1 * v_dd
    let p2 = b2 * v_dd
    let p3 = b3 * v_dd
    alter vrtrim0 dc = $&p0
    alter vrtrim1 dc = $&p1
    alter vrtrim2 dc = $&p2
    alter vrtrim3 dc = $&p3
    op
    let ic = i(v.xnew.vnode)
    let ratio = ic / i_bias
    let ratio_error_pct = 100 * (ratio * 40 / (32 + $code) - 1)
    let unit_first_na = 1e9 * i(v.xold.vunit)
    let unit_new_na = 1e9 * i(v.xnew.vunit)
    let unit_first_x872 = 872 * i(v.xold.vunit) / ic
    let unit_new_x872 = 872 * i(v.xnew.vunit) / ic
    let unit_change_pct = 100 * (i(v.xnew.vunit) / i(v.xold.vunit) - 1)
    let assist_v = v(xbias.assist)
    echo "ic_over_ibias_rtrim{$code}_$suffix = $&ratio"
    echo "ic_error_pct_rtrim{$code}_$suffix = $&ratio_error_pct"
    echo "dac_unit_first_na_rtrim{$code}_$suffix = $&unit_first_na"
    echo "dac_unit_new_na_rtrim{$code}_$suffix = $&unit_new_na"
    echo "dac_unit_first_x872_rtrim{$code}_$suffix = $&unit_first_x872"
    echo "dac_unit_new_x872_rtrim{$code}_$suffix = $&unit_new_x872"
    echo "dac_unit_change_pct_rtrim{$code}_$suffix = $&unit_change_pct"
    echo "assist_v_rtrim{$code}_$suffix = $&assist_v"
  end
  let point = point + 1
end
.endc

.end
