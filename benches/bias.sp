* pwcdc bias: channel source current against IBIAS at RTRIM 0, 8 and 15
* ============================================================================
* bias.sp              channel source copy on the drawn bias after power-up
* ============================================================================

.param rtrim=8 tramp=10u vnode=0.5

VDD VDD 0 pwl(0 0 {tramp} {vdd})

* ----------------------------------------------------------------------------
* Bias under test
* ----------------------------------------------------------------------------
XBIAS VDD 0 IBIAS RTRIM0 RTRIM1 RTRIM2 RTRIM3 PB PC PD pwcdc_bias

* ----------------------------------------------------------------------------
* Channel source copy
* ----------------------------------------------------------------------------
* The source fingers and cascode of one frontend channel into a node held
* at mid-ramp, about half the trip point.
XSRC  A     PB  VDD  VDD  sky130_fd_pr__pfet_01v8 w=14 l=9 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=8 mult=8   $ Xsrc1 of the frontend
XCAS  NODE  PC  A    VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ Xcas1 of the frontend
VNODE NODE  0   {vnode}

* ----------------------------------------------------------------------------
* Bias current, 0.75 uA through 10 MOhm and 1 pF
* ----------------------------------------------------------------------------
* VPIN reads the current that enters the pin, less what RBIAS takes.
IBIAS 0      IBIASD 0.75u
RBIAS IBIASD 0      10meg
CBIAS IBIASD 0      1p
VPIN  IBIASD IBIAS  0

* ----------------------------------------------------------------------------
* Trim pins from the host rail, 5 kOhm source and pad load
* ----------------------------------------------------------------------------
VRT0 RD0 0 {vddd*(floor(rtrim/1)-2*floor(rtrim/2))}
VRT1 RD1 0 {vddd*(floor(rtrim/2)-2*floor(rtrim/4))}
VRT2 RD2 0 {vddd*(floor(rtrim/4)-2*floor(rtrim/8))}
VRT3 RD3 0 {vddd*(floor(rtrim/8)-2*floor(rtrim/16))}
RRT0 RD0 RTRIM0 5k
RRT1 RD1 RTRIM1 5k
RRT2 RD2 RTRIM2 5k
RRT3 RD3 RTRIM3 5k
CRT0 RTRIM0 0 50f
CRT1 RTRIM1 0 50f
CRT2 RTRIM2 0 50f
CRT3 RTRIM3 0 50f

.save i(vnode) i(vpin) v(xbias.assist) v(pb) v(pc) v(pd)

.control
set noaskquit
setplot const
let worst = 0

* ----------------------------------------------------------------------------
* Power-up at each code, IC averaged once settled
* ----------------------------------------------------------------------------
foreach code 0 8 15
  alterparam rtrim = $code
  reset
  tran 100n 80u
  meas tran ic avg i(vnode) from=60u to=80u
  meas tran ipin avg i(vpin) from=60u to=80u
  meas tran assist_v max v(xbias.assist) from=60u to=80u
  meas tran pb_v avg v(pb) from=60u to=80u
  meas tran pc_v avg v(pc) from=60u to=80u
  meas tran pd_v avg v(pd) from=60u to=80u
  let ic_ua = 1e6 * ic
  let ibias_pin_ua = 1e6 * ipin
  let error_pct = 100 * (ic / (ipin * (32 + $code) / 40) - 1)
  echo "ic_ua_rtrim$code = $&ic_ua"
  echo "ibias_pin_ua_rtrim$code = $&ibias_pin_ua"
  echo "ic_error_pct_rtrim$code = $&error_pct"
  echo "assist_v_rtrim$code = $&assist_v"
  echo "pb_v_rtrim$code = $&pb_v"
  echo "pc_v_rtrim$code = $&pc_v"
  echo "pd_v_rtrim$code = $&pd_v"
  set error = "$&error_pct"
  setplot const
  if abs($error) gt abs(worst)
    let worst = $error
  end
  destroy all
end

* Largest error over the codes, with its sign
setplot const
echo "ic_error_pct = $&worst"
.endc
.end
