* pwcdc period: conversion period at the lowest ramp current, 1.4 pF halves
* ============================================================================
* period.sp            conversion period and reset residue
* ============================================================================

.include cells/pwcdc_core.spice
.include benches/fixture.spice

.param cs1=1.4p cs2=1.4p rtrim=0 otrim=16 dth=0

VDD VDD 0 {vdd}

.ic v(s1)=0 v(s2)=0
.save v(s1) v(s2) v(xs1.plate) v(xs2.plate) v(vo1) v(vo2) v(rst)

.control
set wr_singlescale
set wr_vecnames
tran 10n 13u
wrdata period.data v(s1) v(s2) v(xs1.plate) v(xs2.plate) v(vo1) v(vo2) v(rst)
.endc
.end
