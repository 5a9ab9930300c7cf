* pwcdc startup: first valid conversion after a 10 us supply ramp from 0 V
* ============================================================================
* startup.sp           power-up from 0 V against settled references
* ============================================================================

.include build/layout/pwcdc_core_wired.spice
.include benches/fixture.spice

.param cs1=1p cs2=1p rtrim=8 otrim=16 dth=0
.param release=10u holdlatch=0 holds1=0 s1force=1.0
.param settled=0 tumble_at=1 tumble_c=20f
.csparam release={release}

* With settled set the supply is at VDD from time zero, and the run starts
* from its operating point.
VDD VDD 0 pwl(0 {settled*vdd} {release} {vdd})

* ----------------------------------------------------------------------------
* Forced start states
* ----------------------------------------------------------------------------
* A state set at 0 V supply is lost within nanoseconds through the junctions,
* so each switch holds its state from time zero until the ramp ends.

VHL HL_DRIVE 0 pwl(0 {holdlatch} {release} {holdlatch} {release+10n} 0)
RHL HL_DRIVE HL_GATE 5k
CHL HL_GATE  0       50f
AHL %vd(HL_GATE 0) %gd(xdut.xrst.latch_n 0) swhold

VHS HS_DRIVE 0 pwl(0 {holds1} {release} {holds1} {release+10n} 0)
RHS HS_DRIVE HS_GATE 5k
CHS HS_GATE  0       50f
VS1 S1_FORCE 0 {s1force}
AHS %vd(HS_GATE 0) %gd(S1_FORCE S1) swhold

* ----------------------------------------------------------------------------
* Tumble of the settled run
* ----------------------------------------------------------------------------
* tumble_c is added to S1 at tumble_at, which turns the pulse t1 - t2 into fF.
VTM TM_DRIVE 0 pwl(0 0 {tumble_at} 0 {tumble_at+10n} 1)
CTM S1 TM {tumble_c}
ATM %vd(TM_DRIVE 0) %gd(TM 0) swhold

* The latch pull-down fights the C-element's clear pair and the S1 source a
* closed reset switch, so r_on is far below either. The aswitch model does not
* clamp its control and extrapolates past cntl_on, so the drive stops at 1 V.
.model swhold aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=10 log=TRUE)

.save v(vdd) v(s1) v(s2) v(vo1) v(vo2) v(rst) v(xdut.xrst.latch) v(xdut.xrst.latch_n)

.control
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Power-up at OTRIM 16 from three states, and clean at both DAC ends
* ----------------------------------------------------------------------------
* At the DAC's ends the PD line settles after the start-up row's 20 us, so
* those runs go on to 90 us, where their first valid conversion is seen.
foreach start clean latch s1 otrim0 otrim31
  alterparam holdlatch = 0
  alterparam holds1 = 0
  alterparam otrim = 16
  set stop = 25u
  strcmp match $start latch
  if $match = 0
    alterparam holdlatch = 1
  end
  strcmp match $start s1
  if $match = 0
    alterparam holds1 = 1
  end
  strcmp match $start otrim0
  if $match = 0
    alterparam otrim = 0
    set stop = 90u
  end
  strcmp match $start otrim31
  if $match = 0
    alterparam otrim = 31
    set stop = 90u
  end
  reset
  tran 10n $stop uic
  wrdata startup_{$start}.data v(vdd) v(s1) v(s2) v(vo1) v(vo2) v(rst) v(xdut.xrst.latch) v(xdut.xrst.latch_n)
  echo startup_start $start $&release
  destroy all
end

* ----------------------------------------------------------------------------
* Settled references from the operating point at full supply
* ----------------------------------------------------------------------------
* The converter is a relaxation oscillator with no stable operating point,
* so the latch is held in reset for the operating point (bias, PD and DAC
* settled at full supply) and released at 0.5 us. Three conversions a code,
* and at OTRIM 16 more after the tumble.
alterparam holdlatch = 1
alterparam holds1 = 0
alterparam release = 0.5u
alterparam settled = 1
let tumble_c = 20e-15
foreach code 0 31 16
  alterparam otrim = $code
  let tumble_at = 1
  set stop = 9u
  if $code = 16
    let tumble_at = 9e-6
    set stop = 17u
  end
  alterparam tumble_at = $&tumble_at
  alterparam tumble_c = $&tumble_c
  reset
  tran 10n $stop
  wrdata startup_settled{$code}.data v(vdd) v(s1) v(s2) v(vo1) v(vo2) v(rst)
  echo startup_settled $code $&tumble_at $&tumble_c
  destroy all
end
.endc
.end
