* pwcdc_reset hold node noise
* ============================================================================
* hold_noise.sp        resistor noise on the hold node and hold jitter
* ============================================================================

.lib corners.lib tt
.include ../../cells/pwcdc_reset.spice

.param dth=0 ihold=0 rtrip=1e12

* ----------------------------------------------------------------------------
* Block and sources
* ----------------------------------------------------------------------------
* For the noise analysis IHOLD holds the hold node just above the falling
* trip through the resistor chain, and RTRIP holds the trigger output low as
* before the fall. Without RTRIP the operating point settles with the
* trigger fallen and the hold node emptied. A current source adds neither
* noise nor admittance, so the node keeps its own impedance.

VDD   VDD 0 dc {vdd} ac 1
XRST  VDD 0 VO1 VO2 DTH0 DTH1 DTH2 RST pwcdc_reset
CRST  RST 0 45f
IHOLD 0 xrst.hold {ihold}
RTRIP xrst.trip_n trip_low {rtrip}
VTRIP trip_low 0 0

VTR1 VO1 0 PWL(0 0 0.100u 0 0.105u {vdd} 0.410u {vdd} 0.415u 0)
VTR2 VO2 0 PWL(0 0 0.400u 0 0.405u {vdd} 0.440u {vdd} 0.445u 0)

VDTH0 DTH0 0 {vddd*(floor(dth/1)-2*floor(dth/2))}
VDTH1 DTH1 0 {vddd*(floor(dth/2)-2*floor(dth/4))}
VDTH2 DTH2 0 {vddd*(floor(dth/4)-2*floor(dth/8))}

* No .save, because it would drop the noise vectors too.

.control
set num_threads=1
set noaskquit
setplot const
let boltzmann = 1.380649e-23
let kelvin    = 273.15 + 27
let decay_ns  = 0
let trip_v    = 0
let slope     = 0
let chain     = 0
let node_v    = 0
let trip_n_v  = 0
let density   = 0
let segments  = 0
let total     = 0

foreach code 0 7
  alterparam dth = $code
  alterparam ihold = 0
  alterparam rtrip = 1e12
  reset

  * --------------------------------------------------------------------------
  * Decay slope at the trip, latch set at 0.4 us and cleared at 0.44 us
  * --------------------------------------------------------------------------
  * The trip is where the trigger output starts to rise, and the slope is
  * taken over the 20 mV above it, before the emptier takes over the node.
  tran 0.1n 1.2u 0 1n uic
  let half = v(vdd)[0] / 2
  meas tran t_clear when v(vo2)=$&half fall=1
  let start = v(vdd)[0] * 0.1
  meas tran t_trip  when v(xrst.trip_n)=$&start rise=1
  meas tran trip_v  find v(xrst.hold) at=t_trip
  let upper = trip_v + 0.03
  let lower = trip_v + 0.01
  meas tran t_upper when v(xrst.hold)=$&upper fall=1
  meas tran t_lower when v(xrst.hold)=$&lower fall=1
  let const.decay_ns = (t_trip - t_clear) * 1e9
  let const.trip_v  = trip_v
  let const.slope   = 0.02 / (t_lower - t_upper)
  destroy all
  setplot const

  * --------------------------------------------------------------------------
  * Operating point 20 mV above the trip
  * --------------------------------------------------------------------------
  * A first point at 2 uA gives the resistance of the chain and the
  * discharge NMOS, which sets the current for the wanted node voltage.
  alterparam rtrip = 1
  alterparam ihold = 2u
  reset
  op
  let const.chain = v(xrst.hold) / 2u
  destroy all
  setplot const
  let current = (trip_v + 0.02) / chain
  alterparam ihold = $&current
  reset
  op
  let const.node_v   = v(xrst.hold)
  let const.trip_n_v = v(xrst.trip_n)
  destroy all
  setplot const

  * --------------------------------------------------------------------------
  * Noise of the hold node, and the share of the four segments
  * --------------------------------------------------------------------------
  noise v(xrst.hold) VDD dec 20 1k 10g 1
  setplot noise2
  let const.total = onoise_total
  setplot noise1
  let const.density = onoise_spectrum[0]
  let squares = 0
  foreach segment 1 2 3 4
    let squares = squares + onoise_r.xrst.xr{$segment}.rbody_thermal[0]^2
    let squares = squares + onoise_r.xrst.xr{$segment}.rhead_thermal[0]^2
  end
  let const.segments = sqrt(squares)
  destroy all
  setplot const

  * --------------------------------------------------------------------------
  * Figures
  * --------------------------------------------------------------------------
  * The jitter divides the noise of the held node, integrated over its whole
  * band, by the decay slope at the trip. The node starts each hold from
  * the supply, so this stationary figure is an upper bound.
  let thermal     = sqrt(4 * boltzmann * kelvin * chain)
  let jitter_ps   = total / abs(slope) * 1e12
  let kt_c_ff     = boltzmann * kelvin / total^2 * 1e15
  let slope_v_us  = abs(slope) * 1e-6
  let trip_mv     = trip_v * 1e3
  let chain_kohm  = chain / 1e3
  let density_nv  = density * 1e9
  let segments_nv = segments * 1e9
  let thermal_nv  = thermal * 1e9
  let noise_uv    = total * 1e6
  echo "decay_dth{$code}_ns = $&decay_ns"
  echo "trip_dth{$code}_mv = $&trip_mv"
  echo "slope_dth{$code}_v_us = $&slope_v_us"
  echo "node_dth{$code}_v = $&node_v"
  echo "trip_n_dth{$code}_v = $&trip_n_v"
  echo "chain_dth{$code}_kohm = $&chain_kohm"
  echo "density_dth{$code}_nv = $&density_nv"
  echo "segments_dth{$code}_nv = $&segments_nv"
  echo "thermal_dth{$code}_nv = $&thermal_nv"
  echo "noise_dth{$code}_uv = $&noise_uv"
  echo "kt_c_dth{$code}_ff = $&kt_c_ff"
  echo "jitter_dth{$code}_ps = $&jitter_ps"

  * The resistors must make their thermal noise, within 10% of 4kTR.
  if segments lt 0.9 * thermal
    echo "the hold resistor is quiet in the noise analysis"
    quit 1
  end
end
.endc

.end
