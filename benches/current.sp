* pwcdc current: analog supply current in continuous conversion at rest
* ============================================================================
* current.sp           mean VDD current over four conversions
* ============================================================================

.include build/layout/pwcdc_core_wired.spice
.include benches/fixture.spice

.param cs1=1p cs2=1p rtrim=8 otrim=16 dth=0

VDD VDD 0 {vdd}

.ic v(s1)=0 v(s2)=0
.save v(rst) i(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 10n 16u
wrdata current.data v(rst) i(vdd)
.endc
.end
