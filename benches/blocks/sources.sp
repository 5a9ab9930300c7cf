* pwcdc_bias and pwcdc_sources block testbench
* ============================================================================
* sources.sp          ramp current chain block testbench
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option method=gear trtol=1 reltol=1e-4
.temp 27
.param vdd=1.8 vddd=1.8
.include ../../cells/pwcdc_bias.spice
.include ../../cells/pwcdc_sources.spice

* ----------------------------------------------------------------------------
* Bench settings
* ----------------------------------------------------------------------------
* rforce ties each node to its forcing source for the dc runs and is raised
* to 1 TOhm for the steering run, where the nodes ramp on their loads.
.param vstart = {vdd}
.param vpin   = {vddd}
.param tramp  = 1n
.param rforce = 1m
.param vnode  = 0.6

* The microampere nodes need more Newton iterations than the default, and
* gmin stepping at every dc point is far slower.
.option itl1=500 itl2=500

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vbias     vddb   0      pwl(0 {vstart} {tramp} {vdd})
Vsource   vdds   0      pwl(0 {vstart} {tramp} {vdd})
Ibias     0      ibias  0.75u
Rbias     ibias  0      10meg
Cbias     ibias  0      1p

* ----------------------------------------------------------------------------
* Trim pins
* ----------------------------------------------------------------------------
* RTRIM comes from the host rail, OTB from frontend inverters on VDD.
* Power-up codes are RTRIM 8 and OTRIM 16.
Vrtrim0   rdrv0  0      dc 0
Vrtrim1   rdrv1  0      dc 0
Vrtrim2   rdrv2  0      dc 0
Vrtrim3   rdrv3  0      pwl(0 {vstart*vpin/vdd} {tramp} {vpin})
Rrtrim0   rdrv0  rtrim0 1k
Rrtrim1   rdrv1  rtrim1 1k
Rrtrim2   rdrv2  rtrim2 1k
Rrtrim3   rdrv3  rtrim3 1k
Votb0     odrv0  0      pwl(0 {vstart} {tramp} {vdd})
Votb1     odrv1  0      pwl(0 {vstart} {tramp} {vdd})
Votb2     odrv2  0      pwl(0 {vstart} {tramp} {vdd})
Votb3     odrv3  0      pwl(0 {vstart} {tramp} {vdd})
Votb4     odrv4  0      dc 0
Rotb0     odrv0  otb0   1k
Rotb1     odrv1  otb1   1k
Rotb2     odrv2  otb2   1k
Rotb3     odrv3  otb3   1k
Rotb4     odrv4  otb4   1k

* ----------------------------------------------------------------------------
* Steering controls
* ----------------------------------------------------------------------------
Vrst      rdrv   0      pwl(0 {vdd} 0.2u {vdd} 0.205u 0 2.4u 0 2.405u {vdd} 2.7u {vdd} 2.705u 0)
Vvo1      vdrv1  0      pwl(0 0 1.9u 0 1.905u {vdd} 2.75u {vdd} 2.755u 0)
Vvo2      vdrv2  0      pwl(0 0 2.3u 0 2.305u {vdd} 2.75u {vdd} 2.755u 0)
Rrst      rdrv   rst    1k
Rvo1      vdrv1  vo1    1k
Rvo2      vdrv2  vo2    1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias     vddb 0 ibias rtrim0 rtrim1 rtrim2 rtrim3 pb pc pd pwcdc_bias
Xsources  vdds 0 pb pc pd rst vo1 vo2 otb0 otb1 otb2 otb3 otb4 out1 out2 pwcdc_sources
Vsense1   out1   s1     0
Vsense2   out2   s2     0

* ----------------------------------------------------------------------------
* Node loads
* ----------------------------------------------------------------------------
* Sensor half with stray and series resistance, trigger input and reset
* switch. The reset switches stand in for the frontend ones.
Rseries1  s1     c1     1k
Csensor1  c1     0      1.25p
Ctrigger1 s1     0      10f
Xreset1   s1 rst 0 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rseries2  s2     c2     1k
Csensor2  c2     0      1.25p
Ctrigger2 s2     0      10f
Xreset2   s2 rst 0 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Forced node voltage
* ----------------------------------------------------------------------------
Vforce1   f1     0      {vnode}
Vforce2   f2     0      {vnode}
Rforce1   f1     s1     {rforce}
Rforce2   f2     s2     {rforce}

.control
set num_threads=1
set noaskquit
let vsup = @vbias[pwl]
let v_dd = vsup[3]

* ----------------------------------------------------------------------------
* Ramp trim ratio
* ----------------------------------------------------------------------------
* The steering inputs start low for the dc runs.
alter @vrst[pwl]  = [ 0 0 1 0 ]
alter @vvo1[pwl]  = [ 0 0 1 0 ]
alter @vvo2[pwl]  = [ 0 0 1 0 ]
let vp = @vrtrim3[pwl]
let v_pin = vp[3]
setplot const
let ratio = vector(16)
let code = 0
while code < 16
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8)
  let p0 = b0 * v_pin
  let p1 = b1 * v_pin
  let p2 = b2 * v_pin
  let p3 = b3 * v_pin
  alter vrtrim0 dc = $&p0
  alter vrtrim1 dc = $&p1
  alter vrtrim2 dc = $&p2
  alter @vrtrim3[pwl] = [ 0 $&p3 1 $&p3 ]
  op
  let ipin = 0.75u - v(ibias) / 10meg
  let ic = (i(vforce1) + i(vforce2)) / 2
  let gain = ic / ipin
  let nominal = (32 + code) / 40
  let const.ratio[code] = gain
  echo "rtrim $&code  ic $&ic  ic_over_ibias $&gain  nominal $&nominal"
  let code = code + 1
end
setplot const
let norm = ratio / ((32 + vector(16)) / 40)
let ratio_gain = mean(norm)
let ratio_spread_pct = 100 * (vecmax(norm) - vecmin(norm)) / ratio_gain
echo "ratio_gain $&ratio_gain"
echo "ratio_spread_pct $&ratio_spread_pct"

* ----------------------------------------------------------------------------
* Current against node voltage
* ----------------------------------------------------------------------------
foreach code 0 8 15
  let b0 = $code - 2 * floor($code / 2)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b3 = floor($code / 8)
  let p0 = b0 * v_pin
  let p1 = b1 * v_pin
  let p2 = b2 * v_pin
  let p3 = b3 * v_pin
  alter vrtrim0 dc = $&p0
  alter vrtrim1 dc = $&p1
  alter vrtrim2 dc = $&p2
  alter @vrtrim3[pwl] = [ 0 $&p3 1 $&p3 ]
  dc vforce1 0 1.32 0.04
  let inode = i(vforce1)
  let flat_pct = 100 * (vecmax(inode) - vecmin(inode)) / mean(inode)
  meas dc i_low  find i(vforce1) at=0
  meas dc i_utp  find i(vforce1) at=1.28
  let ic_mean = mean(inode)
  echo "flatness rtrim $code  ic $&ic_mean  spread_pct_0_to_1v32 $&flat_pct"
end

* ----------------------------------------------------------------------------
* Offset DAC
* ----------------------------------------------------------------------------
alter vrtrim0 dc = 0
alter vrtrim1 dc = 0
alter vrtrim2 dc = 0
alter @vrtrim3[pwl] = [ 0 $&v_pin 1 $&v_pin ]
setplot const
let difference = vector(32)
let code = 0
while code < 32
  let t0 = 1 - (code - 2 * floor(code / 2))
  let t1 = 1 - (floor(code / 2) - 2 * floor(code / 4))
  let t2 = 1 - (floor(code / 4) - 2 * floor(code / 8))
  let t3 = 1 - (floor(code / 8) - 2 * floor(code / 16))
  let t4 = 1 - floor(code / 16)
  let o0 = t0 * v_dd
  let o1 = t1 * v_dd
  let o2 = t2 * v_dd
  let o3 = t3 * v_dd
  let o4 = t4 * v_dd
  alter @votb0[pwl] = [ 0 $&o0 1 $&o0 ]
  alter @votb1[pwl] = [ 0 $&o1 1 $&o1 ]
  alter @votb2[pwl] = [ 0 $&o2 1 $&o2 ]
  alter @votb3[pwl] = [ 0 $&o3 1 $&o3 ]
  alter votb4 dc = $&o4
  op
  let imean = (i(vforce1) + i(vforce2)) / 2
  let const.difference[code] = (i(vforce1) - i(vforce2)) / imean
  let code = code + 1
end
setplot const
let step = 100 * (difference[1,31] - difference[0,30])
let step_min = vecmin(step)
let step_max = vecmax(step)
let step_mid = step[15]
let reach = 1300 * difference
let reach_0 = reach[0]
let reach_15 = reach[15]
let reach_16 = reach[16]
let reach_31 = reach[31]
echo "dac_step_pct min $&step_min  max $&step_max  at 15-16 $&step_mid"
let step_min_fF = 13 * step_min
let step_max_fF = 13 * step_max
echo "dac_step_fF_at_1p3pF min $&step_min_fF  max $&step_max_fF"
echo "dac_reach_fF_at_1p3pF code0 $&reach_0  code15 $&reach_15  code16 $&reach_16  code31 $&reach_31"

* ----------------------------------------------------------------------------
* Steering event and supply current
* ----------------------------------------------------------------------------
alter @votb0[pwl] = [ 0 $&v_dd 1 $&v_dd ]
alter @votb1[pwl] = [ 0 $&v_dd 1 $&v_dd ]
alter @votb2[pwl] = [ 0 $&v_dd 1 $&v_dd ]
alter @votb3[pwl] = [ 0 $&v_dd 1 $&v_dd ]
alter votb4 dc = 0
alter @vrtrim3[pwl] = [ 0 $&v_pin 1 $&v_pin ]
alter rforce1 = 1e12
alter rforce2 = 1e12
alter @vrst[pwl] = [ 0 $&v_dd 0.2u $&v_dd 0.205u 0 2.4u 0 2.405u $&v_dd 2.7u $&v_dd 2.705u 0 ]
alter @vvo1[pwl] = [ 0 0 1.9u 0 1.905u $&v_dd 2.75u $&v_dd 2.755u 0 ]
alter @vvo2[pwl] = [ 0 0 2.3u 0 2.305u $&v_dd 2.75u $&v_dd 2.755u 0 ]
tran 1n 3.2u
meas tran pb_before  find v(pb) at=1.88u
meas tran pb_high    max  v(pb) from=1.9u to=2.28u
meas tran pb_low     min  v(pb) from=1.9u to=2.28u
meas tran pc_before  find v(pc) at=1.88u
meas tran pc_high    max  v(pc) from=1.9u to=2.28u
meas tran pc_low     min  v(pc) from=1.9u to=2.28u
meas tran s2_a find v(s2) at=1.6u
meas tran s2_b find v(s2) at=1.88u
meas tran s2_c find v(s2) at=1.95u
meas tran s2_d find v(s2) at=2.23u
meas tran q_reset1   integ i(vsense1) from=2.42u to=2.7u
meas tran q_reset2   integ i(vsense2) from=2.42u to=2.7u
meas tran idd_bias    avg i(vbias)   from=0.3u to=2.3u
meas tran idd_sources avg i(vsource) from=0.3u to=2.3u
let pb_kick_mv = 1000 * max(pb_high - pb_before, pb_before - pb_low)
let pc_kick_mv = 1000 * max(pc_high - pc_before, pc_before - pc_low)
let slope_change_pct = 100 * ((s2_d - s2_c) / (s2_b - s2_a) - 1)
echo "steering pb_kick_mv $&pb_kick_mv  pc_kick_mv $&pc_kick_mv  ch2_slope_change_pct $&slope_change_pct"
let q1_fC = 1e15 * q_reset1
let q2_fC = 1e15 * q_reset2
let idd_bias_ua = -1e6 * idd_bias
let idd_sources_ua = -1e6 * idd_sources
echo "reset_charge_fC ch1 $&q1_fC  ch2 $&q2_fC"
echo "supply_ua bias $&idd_bias_ua  sources $&idd_sources_ua"

* ----------------------------------------------------------------------------
* Start-up after a supply ramp
* ----------------------------------------------------------------------------
* The nodes are forced again, the ramp starts from 0 V, and the source
* current is taken as settled once it stays within 0.5 % of its value at 40 us.
alter rforce1 = 1m
alter rforce2 = 1m
alter @vrst[pwl] = [ 0 0 1 0 ]
alter @vvo1[pwl] = [ 0 0 1 0 ]
alter @vvo2[pwl] = [ 0 0 1 0 ]
alter @vbias[pwl]   = [ 0 0 10u $&v_dd ]
alter @vsource[pwl] = [ 0 0 10u $&v_dd ]
alter @vrtrim3[pwl] = [ 0 0 10u $&v_pin ]
alter @votb0[pwl] = [ 0 0 10u $&v_dd ]
alter @votb1[pwl] = [ 0 0 10u $&v_dd ]
alter @votb2[pwl] = [ 0 0 10u $&v_dd ]
alter @votb3[pwl] = [ 0 0 10u $&v_dd ]
tran 20n 40u
meas tran i_final find i(vforce1) at=40u
let error = abs(i(vforce1) / i_final - 1)
meas tran settle_us when error=0.005 cross=last
meas tran pb_final find v(pb) at=40u
meas tran pc_final find v(pc) at=40u
let settle_time_us = 1e6 * settle_us
echo "startup settle_0p5pct_us $&settle_time_us  ic $&i_final  pb $&pb_final  pc $&pc_final"
meas tran assist_late max v(xbias.assist) from=15u to=40u
echo "startup assist_max_after_15us_v $&assist_late"
.endc

.end
