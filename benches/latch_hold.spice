* ============================================================================
* latch_hold.spice     reset latch held set up to a release time
* ============================================================================
* Expects .param holdlatch release from the deck. With holdlatch at 1 the
* latch is held set from time zero and let go over 10 ns after release.

VHL HL_DRIVE 0 pwl(0 {holdlatch} {release} {holdlatch} {release+10n} 0)
RHL HL_DRIVE HL_GATE 5k
CHL HL_GATE  0       50f
AHL %vd(HL_GATE 0) %gd(xdut.xrst.latch_n 0) swhold

* The latch pull-down fights the C-element's clear pair, and a deck that
* forces S1 with the same switch fights a closed reset switch, so r_on is
* far below either. The aswitch model does not clamp its control and
* extrapolates past cntl_on, so the drive stops at 1 V.
.model swhold aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=10 log=TRUE)
