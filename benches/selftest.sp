* pwcdc selftest: self-test step at rest against a +-1 g tumble, and ST changed mid-ramp
* ============================================================================
* selftest.sp          self-test step and a change of ST during a ramp
* ============================================================================

.include build/layout/pwcdc_core_wired.spice
.include benches/fixture.spice

.param cs1=1p cs2=1p rtrim=8 otrim=16 dth=0

VDD VDD 0 {vdd}

.ic v(s1)=0 v(s2)=0
.save v(vo1) v(vo2) v(rst) v(st)

.control
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Conversions from the start at rest and tilted
* ----------------------------------------------------------------------------
* The first conversion from the operating point reads about 8 fF off the
* later ones, so each rest run holds a later conversion too. The low run
* times the other runs and the change below.
reset
tran 10n 6.2u
wrdata selftest_low.data v(vo1) v(vo2) v(rst) v(st)
meas tran ramp_end when v(vo1)=0.85 rise=1
meas tran release when v(rst)=0.85 fall=1
let change = release + 0.5 * ramp_end
let two_stop = 2.3 * release
let one_stop = 1.2 * release
let change_stop = 3.3 * release
set change_at = $&change
set two_stop = $&two_stop
set one_stop = $&one_stop
set change_stop = $&change_stop
destroy all

alterparam st = 1
reset
tran 10n $two_stop
wrdata selftest_high.data v(vo1) v(vo2) v(rst) v(st)
destroy all

alterparam st = 0
alterparam cs1 = 1.1p
alterparam cs2 = 0.9p
reset
tran 10n $one_stop
wrdata selftest_up.data v(vo1) v(vo2) v(rst) v(st)
destroy all

alterparam cs1 = 0.9p
alterparam cs2 = 1.1p
reset
tran 10n $one_stop
wrdata selftest_down.data v(vo1) v(vo2) v(rst) v(st)
destroy all

* ----------------------------------------------------------------------------
* ST raised halfway up the second ramp, three conversions
* ----------------------------------------------------------------------------
alterparam cs1 = 1p
alterparam cs2 = 1p
alterparam st_change = $change_at
reset
tran 10n $change_stop
wrdata selftest_change.data v(vo1) v(vo2) v(rst) v(st)
.endc
.end
