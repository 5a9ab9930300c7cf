* pwcdc reset: sensor node voltage left when RST falls, drawn reset alone
* ============================================================================
* reset.sp             residue of the extracted reset at DTH 0 and 7
* ============================================================================

.param dth=0 trip=1.3 switch_w=0.7 switch_l=0.15

VDD VDD 0 {vdd}
XDUT VDD 0 VO1 VO2 DTH0 DTH1 DTH2 RST pwcdc_reset

* ----------------------------------------------------------------------------
* Trigger outputs
* ----------------------------------------------------------------------------
* VO1 and VO2 fall 10 and 40 ns after VO2 rises. A real trigger waits for
* its node to reach LTP, so the hold starts here on a node that is less
* discharged than in the macro.

VTR1 VO1_DRIVE 0 PWL(0 0 0.100u 0 0.105u {vdd} 0.410u {vdd} 0.415u 0)
VTR2 VO2_DRIVE 0 PWL(0 0 0.400u 0 0.405u {vdd} 0.440u {vdd} 0.445u 0)
RTR1 VO1_DRIVE VO1 1k
RTR2 VO2_DRIVE VO2 1k
CTR1 VO1       0   30f
CTR2 VO2       0   30f

* ----------------------------------------------------------------------------
* Sensor nodes and the frontend's reset switches
* ----------------------------------------------------------------------------
* Both nodes start at the upper trip point with no ramp current, as the
* frontend steers it away while RST is high.

.subckt sensor_node NODE VSS RST
CPIN  NODE  VSS   0.05p
RSER  NODE  PLATE 1k
CSEN  PLATE VSS   1.65p
XSW   NODE  RST   VSS VSS sky130_fd_pr__nfet_01v8 w={switch_w} l={switch_l}
+     ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
.ends sensor_node

XS1 S1 0 RST sensor_node
XS2 S2 0 RST sensor_node
.ic v(s1)={trip} v(xs1.plate)={trip} v(s2)={trip} v(xs2.plate)={trip}

* steering gates 10 fF, wire and pin 20 fF
CRST RST 0 30f

* ----------------------------------------------------------------------------
* DTH pins from the host rail, 5 kOhm source and pad load
* ----------------------------------------------------------------------------

VDTH0 DD0 0 {vddd*(floor(dth/1)-2*floor(dth/2))}
VDTH1 DD1 0 {vddd*(floor(dth/2)-2*floor(dth/4))}
VDTH2 DD2 0 {vddd*(floor(dth/4)-2*floor(dth/8))}
RDTH0 DD0 DTH0 5k
RDTH1 DD1 DTH1 5k
RDTH2 DD2 DTH2 5k
CDTH0 DTH0 0 50f
CDTH1 DTH1 0 50f
CDTH2 DTH2 0 50f

.save v(vdd) v(vo2) v(rst) v(xs1.plate) v(xs2.plate) v(xdut.hold)

* ----------------------------------------------------------------------------
* Shortest and longest hold
* ----------------------------------------------------------------------------
* uic starts the latch from 0 V instead of from an operating point that
* could fail silently and leave it metastable. The figure takes the node
* voltages at the vdd/2 crossing of the RST fall, which includes the kick
* of the falling gate, and the settled part is read 5 ns before RST starts
* to fall.

.control
setplot const
let residue = 0
foreach code 0 7
  alterparam dth = $code
  reset
  tran 0.1n 1.5u 0 1n uic

  let half = v(vdd)[0] / 2
  let high = v(vdd)[0] * 0.9
  meas tran vo2_fall when v(vo2)=$&half fall=1
  meas tran rst_fall when v(rst)=$&half fall=1
  meas tran rst_90   when v(rst)=$&high fall=1
  let before = rst_90 - 5n
  meas tran settled1 find v(xs1.plate) at=before
  meas tran settled2 find v(xs2.plate) at=before
  meas tran node1    find v(xs1.plate) at=rst_fall
  meas tran node2    find v(xs2.plate) at=rst_fall
  meas tran hold_v   find v(xdut.hold) at=rst_fall
  let node_mv = max(abs(node1), abs(node2)) * 1e3
  let settled_uv = max(abs(settled1), abs(settled2)) * 1e6
  let hold_ns = (rst_fall - vo2_fall) * 1e9
  echo "hold_dth{$code}_ns = $&hold_ns"
  echo "node_dth{$code}_mv = $&node_mv"
  echo "settled_dth{$code}_uv = $&settled_uv"
  echo "hold_node_dth{$code}_v = $&hold_v"

  let const.residue = max(const.residue, node_mv)
  destroy all
  setplot const
end
echo "residue_mv = $&residue"
.endc

.end
