* pwcdc sweep: pulse width against sensor capacitance over +-0.4 pF
* ============================================================================
* sweep.sp             pulse width against dC, and the static trip point
* ============================================================================

.include cells/pwcdc_core.spice
.include benches/fixture.spice

.param cs1=1p cs2=1p rtrim=8 otrim=16 coreon=1 utpstop=1

VDD VDD 0 {vdd*coreon}

* ----------------------------------------------------------------------------
* Static trip point, a separate trigger on a slow ramp
* ----------------------------------------------------------------------------
VTRIP TRIPVDD 0 {vdd}
VRAMP RAMP    0 pwl(0 0 {utpstop} {vdd})
RRAMP RAMP    UTP_IN 1k
XTRIP TRIPVDD 0 UTP_IN UTP_OUT pwcdc_schmitt
CTRIP UTP_OUT 0 25f

* both nodes held at 0 V for the operating point only
.ic v(s1)=0 v(s2)=0
.save v(s1) v(s2) v(vo1) v(vo2) v(rst) v(utp_in) v(utp_out)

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

* trigger alone, with the macro unpowered
alterparam coreon = 0
alterparam utpstop = 1e-3
reset
tran 100n 1m
wrdata trip.data v(utp_in) v(utp_out)
.endc
.end
