* pwcdc startup: first valid conversion after a 10 us supply ramp from 0 V
* ============================================================================
* startup.sp           power-up from 0 V, clean and from forced states
* ============================================================================

.include build/layout/pwcdc_core_wired.spice
.include benches/fixture.spice

.param cs1=1p cs2=1p rtrim=8 otrim=16 dth=0
.param release=10u holdlatch=0 holds1=0 s1force=1.0
.csparam release={release}

VDD VDD 0 pwl(0 0 {release} {vdd})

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

* The latch pull-down fights the C-element's clear pair and the S1 source a
* closed reset switch, so r_on is far below either. The aswitch model does not
* clamp its control and extrapolates past cntl_on, so the drive stops at 1 V.
.model swhold aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=10 log=TRUE)

.save v(vdd) v(s1) v(s2) v(vo1) v(vo2) v(rst) v(xdut.xrst.latch) v(xdut.xrst.latch_n)

.control
set wr_singlescale
set wr_vecnames
foreach start clean latch s1
  alterparam holdlatch = 0
  alterparam holds1 = 0
  strcmp match $start latch
  if $match = 0
    alterparam holdlatch = 1
  end
  strcmp match $start s1
  if $match = 0
    alterparam holds1 = 1
  end
  reset
  tran 10n 26u uic
  wrdata startup_{$start}.data v(vdd) v(s1) v(s2) v(vo1) v(vo2) v(rst) v(xdut.xrst.latch) v(xdut.xrst.latch_n)
  echo startup_start $start $&release
  destroy all
end
.endc
.end
