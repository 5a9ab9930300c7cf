* pwcdc startup: first valid conversion after a 10 us supply ramp from 0 V
* ============================================================================
* startup.sp           power-up from 0 V at the power-up trim codes
* ============================================================================

.include cells/pwcdc_core.spice
.include benches/fixture.spice

.param cs1=1p cs2=1p rtrim=8 otrim=16

VDD VDD 0 pwl(0 0 10u {vdd})

.save v(vdd) v(s1) v(s2) v(vo1) v(vo2) v(rst)

.control
set wr_singlescale
set wr_vecnames
tran 10n 36u uic
wrdata startup.data v(vdd) v(s1) v(s2) v(vo1) v(vo2) v(rst)
.endc
.end
