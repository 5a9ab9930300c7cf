* pwcdc frontend: pulse width against sensor capacitance, frontend alone
* ============================================================================
* frontend.sp          frontend gain over +-0.4 pF with a bench reset driver
* ============================================================================

.include cells/pwcdc_bias.spice
.include benches/pins.spice

.param cs1=1p cs2=1p rtrim=8 otrim=16 rston=1

VDD VDD 0 {vdd}

* ----------------------------------------------------------------------------
* Frontend and bias
* ----------------------------------------------------------------------------
XBIAS VDD 0 IBIAS RTRIM0 RTRIM1 RTRIM2 RTRIM3 PB PC PD pwcdc_bias
XFE   VDD 0 PB PC PD RST S1 S2 VO1 VO2 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4
+     ST pwcdc_frontend

* self-test low, from the host rail through 5 kOhm and the pad load
VST SD 0 0
RSTP SD ST 5k
CSTP ST 0  50f

* reset latch inputs and the wire to them
CVO1 VO1 0 30f
CVO2 VO2 0 30f

* ----------------------------------------------------------------------------
* Reset driver
* ----------------------------------------------------------------------------
* A free-running 250 ns reset every 3.5 us stands in for pwcdc_reset. The
* longest ramp of the sweep (1.45 pF at RTRIM 8) ends well before the next
* reset at every corner.
VRST RSTD 0 pulse(0 {vdd*rston} 3.2u 2n 2n 250n 3.5u)
RRST RSTD RST 1k
CRST RST  0   25f

.ic v(s1)=0 v(s2)=0
.save v(s1) v(s2) v(vo1) v(vo2) v(rst)

.control
set wr_singlescale
set wr_vecnames
let index = 0
foreach delta -0.4 -0.3 -0.2 -0.1 -0.01 0 0.01 0.1 0.2 0.3 0.4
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

* Static trip point with the reset driver quiet: 1 nF on S1 slows its ramp
* to about 0.75 mV/us.
alterparam rston = 0
alterparam cs1 = 1e-9
alterparam cs2 = 2e-9
reset
tran 1u 2m
wrdata trip.data v(s1) v(vo1)
.endc
.end
