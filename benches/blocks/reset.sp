* pwcdc_reset block bench
* ============================================================================
* reset.sp : self-reset timing, residue, current and power-up
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../cells/pwcdc_reset.spice

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

.param switch_w=0.7 switch_l=0.15

* reset switches, steering logic (10 fF) and pin and wire (20 fF)
.subckt rst_load RST VSS S1 S2
XSW1  S1  RST VSS VSS sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XSW2  S2  RST VSS VSS sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
CWIRE RST VSS 30f
.ends rst_load

* sensor half with stray, behind its series resistance
.subckt sensor_node PIN VSS CAP
CPIN  PIN VSS 0.05p
RSER  PIN CAP 1k
CNODE CAP VSS 1.65p
.ends sensor_node

* ----------------------------------------------------------------------------
* Reset sequence
* ----------------------------------------------------------------------------
* The trigger outputs fall 10 and 40 ns after VO2 rises. A real trigger
* waits for its node to reach LTP, so the hold starts here on a node that is
* less discharged than in the macro. The latch must still be set at 1.33 us,
* between the two falling edges.

VSUP  vdd_main 0 {vdd}
VO1   vo1_src  0 PWL(0 0 1.000u 0 1.005u {vdd} 1.310u {vdd} 1.315u 0)
VO2   vo2_src  0 PWL(0 0 1.300u 0 1.305u {vdd} 1.340u {vdd} 1.345u 0)
RVO1  vo1_src  vo1 1k
RVO2  vo2_src  vo2 1k

XDUT  vdd_main 0 vo1 vo2 0 0 0 rst pwcdc_reset
XLOAD rst 0 s1 s2 rst_load
XS1   s1 0 c1 sensor_node
XS2   s2 0 c2 sensor_node
.ic v(c1)=1.3 v(s1)=1.3 v(c2)=1.3 v(s2)=1.3

* ----------------------------------------------------------------------------
* Power-up
* ----------------------------------------------------------------------------
* Each copy has its own 10 us supply ramp from 0 V. With both trigger outputs
* rising along the supply the latch powers up set. With VO1 alone it may
* power up in either state.

* both trigger outputs low
VRAMPL low_vdd  0 PWL(0 0 10u {vdd})
RLOW1  0 low_vo1 1k
RLOW2  0 low_vo2 1k
XLOW   low_vdd 0 low_vo1 low_vo2 0 0 0 low_rst pwcdc_reset
XLOWL  low_rst 0 0 0 rst_load

* both follow the supply, fall at 11 us
VRAMPS set_vdd  0 PWL(0 0 10u {vdd})
BSET   set_src  0 V = {v(set_vdd) * (time < 11u ? 1 : max(0, 1 - (time - 11u) / 5n))}
RSET1  set_src  set_vo1 1k
RSET2  set_src  set_vo2 1k
XSET   set_vdd 0 set_vo1 set_vo2 0 0 0 set_rst pwcdc_reset
XSETL  set_rst 0 0 0 rst_load

* VO1 alone follows the supply, falls at 11 us
VRAMPO one_vdd  0 PWL(0 0 10u {vdd})
BONE   one_src  0 V = {v(one_vdd) * (time < 11u ? 1 : max(0, 1 - (time - 11u) / 5n))}
RONE1  one_src  one_vo1 1k
RONE2  0 one_vo2 1k
XONE   one_vdd 0 one_vo1 one_vo2 0 0 0 one_rst pwcdc_reset
XONEL  one_rst 0 0 0 rst_load

* ----------------------------------------------------------------------------
* Reset switch on-resistance and leakage
* ----------------------------------------------------------------------------

VGATE sw_gate 0 {vdd}
VD100 sw_d100 0 0.1
VD600 sw_d600 0 0.6
VDOFF sw_doff 0 1.3
XON1  sw_d100 sw_gate 0 0 sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XON2  sw_d600 sw_gate 0 0 sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
XOFF  sw_doff 0       0 0 sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l} ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* uic starts every latch from 0 V instead of from an operating point that
* could fail silently and leave it metastable.

.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7
.save v(vdd_main) v(vo2) v(rst) v(xdut.latch) v(c1) v(c2) v(xdut.hold) i(VSUP)
+ v(low_rst) v(set_rst) v(one_rst) i(VD100) i(VD600) i(VDOFF)
.tran 0.2n 13u 0 2n uic

.control
run

meas tran supply find v(vdd_main) at=0.1u
let half = supply / 2

* rise delay and hold
meas tran t_vo2_up   when v(vo2)=$&half rise=1
meas tran t_vo2_down when v(vo2)=$&half fall=1
meas tran t_rst_up   when v(rst)=$&half rise=1
meas tran t_rst_down when v(rst)=$&half fall=1
meas tran t_rst_90   when v(rst)=$&supply*0.9 fall=1
meas tran t_rst_10   when v(rst)=$&supply*0.1 fall=1
meas tran latch_held find v(xdut.latch) at=1.330u
meas tran trip_v     find v(xdut.hold) at=t_rst_down
let rise_delay_ns = (t_rst_up - t_vo2_up) * 1e9
let hold_ns       = (t_rst_down - t_vo2_down) * 1e9
let rst_fall_ns   = (t_rst_10 - t_rst_90) * 1e9
let latch_held_v  = latch_held

* Residue is taken 5 ns before RST starts to fall. The release and settled
* figures add the charge that the switches inject as they open.
let t_before = t_rst_90 - 5n
meas tran c1_before  find v(c1) at=t_before
meas tran c2_before  find v(c2) at=t_before
meas tran c1_release find v(c1) at=t_rst_down
meas tran c2_release find v(c2) at=t_rst_down
meas tran c1_settled find v(c1) at=2.5u
meas tran c2_settled find v(c2) at=2.5u
let residue_uv = max(abs(c1_before), abs(c2_before)) * 1e6
let release_uv = min(c1_release, c2_release) * 1e6
let settled_uv = min(c1_settled, c2_settled) * 1e6

* supply current over one 2.6 us conversion
meas tran q_supply integ i(VSUP) from=0.2u to=2.8u
let idd_ua = -q_supply / 2.6u * 1e6

* power-up
meas tran low_ramp_max    max  v(low_rst) from=0     to=10.5u
meas tran low_after_max   max  v(low_rst) from=10.5u to=13u
meas tran set_before      find v(set_rst) at=10.9u
meas tran set_release     when v(set_rst)=$&half fall=1 td=11u
meas tran one_before      find v(one_rst) at=10.9u
meas tran one_after_max   max  v(one_rst) from=11.4u to=13u
let powerup_low_ramp_v    = low_ramp_max
let powerup_low_rst_mv    = low_after_max * 1e3
let powerup_set_rst_v     = set_before
let powerup_set_hold_ns   = (set_release - 11u) * 1e9
let powerup_one_rst_v     = one_before
let powerup_one_rst_mv    = one_after_max * 1e3

* reset switch
meas tran i_on_100 find i(VD100) at=5u
meas tran i_on_600 find i(VD600) at=5u
meas tran i_off    find i(VDOFF) at=5u
let ron_100mv_kohm = -0.1 / i_on_100 / 1e3
let ron_600mv_kohm = -0.6 / i_on_600 / 1e3
let ioff_pa        = -i_off * 1e12

echo "rise_delay_ns = $&rise_delay_ns"
echo "hold_ns = $&hold_ns"
echo "latch_held_v = $&latch_held_v"
echo "trip_v = $&trip_v"
echo "rst_fall_ns = $&rst_fall_ns"
echo "residue_uv = $&residue_uv"
echo "release_uv = $&release_uv"
echo "settled_uv = $&settled_uv"
echo "idd_ua = $&idd_ua"
echo "powerup_low_ramp_v = $&powerup_low_ramp_v"
echo "powerup_low_rst_mv = $&powerup_low_rst_mv"
echo "powerup_set_rst_v = $&powerup_set_rst_v"
echo "powerup_set_hold_ns = $&powerup_set_hold_ns"
echo "powerup_one_rst_v = $&powerup_one_rst_v"
echo "powerup_one_rst_mv = $&powerup_one_rst_mv"
echo "ron_100mv_kohm = $&ron_100mv_kohm"
echo "ron_600mv_kohm = $&ron_600mv_kohm"
echo "ioff_pa = $&ioff_pa"
.endc

.end
