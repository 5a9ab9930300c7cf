* ============================================================================
* sweep_points.spice   sensor sweep and static trip point of the macro
* ============================================================================
* Expects the macro and benches/fixture.spice from the including deck.

.param cs1=1p cs2=1p rtrim=8 otrim=16 dth=0

* 11 points for the rows, 3 for the crossing runs
.param points=11
.csparam points={points}

VDD VDD 0 {vdd}

* both nodes held at 0 V for the operating point only
.ic v(s1)=0 v(s2)=0
.save v(s1) v(s2) v(vo1) v(vo2) v(rst)

.control
set wr_singlescale
set wr_vecnames
if points = 11
  set deltas = ( -0.4 -0.3 -0.2 -0.1 -0.01 0 0.01 0.1 0.2 0.3 0.4 )
end
if points = 3
  set deltas = ( -0.4 0 0.4 )
end

* ----------------------------------------------------------------------------
* Sensor sweep
* ----------------------------------------------------------------------------
let index = 0
foreach delta $deltas
  let c1 = 1e-12 + $delta * 0.5e-12
  let c2 = 1e-12 - $delta * 0.5e-12
  alterparam cs1 = $&c1
  alterparam cs2 = $&c2
  reset
  tran 10n 7u
  wrdata sweep_{$&index}.data v(s1) v(s2) v(vo1) v(vo2) v(rst)
  echo sweep_point $&index $&c1 $&c2
  destroy all
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Static trip point
* ----------------------------------------------------------------------------
* 1 nF on S1 slows its ramp to about 0.75 mV/us, and 2 nF on S2 keeps VO2
* and so RST low until VO1 fires.
alterparam cs1 = 1e-9
alterparam cs2 = 2e-9
reset
tran 1u 2m
wrdata trip.data v(s1) v(vo1)
.endc
