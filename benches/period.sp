* pwcdc period: conversion period at the lowest ramp current, 1.4 pF halves
* ============================================================================
* period.sp            conversion period and reset residue
* ============================================================================

.include build/layout/pwcdc_core_wired.spice
.include benches/fixture.spice

.param cs1=1.4p cs2=1.4p rtrim=0 otrim=16 dth=7

VDD VDD 0 {vdd}

.ic v(s1)=0 v(s2)=0
.save v(s1) v(s2) v(xs1.plate) v(xs2.plate) v(vo1) v(vo2) v(rst)

* The period is read at the longest hold (DTH 7) and the residue at the
* shortest (DTH 0).
.control
set wr_singlescale
set wr_vecnames
foreach code 7 0
  alterparam dth = $code
  reset
  tran 10n 13u
  wrdata period_dth{$code}.data v(s1) v(s2) v(xs1.plate) v(xs2.plate) v(vo1) v(vo2) v(rst)
  destroy all
end
.endc
.end
