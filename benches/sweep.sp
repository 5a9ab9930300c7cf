* pwcdc sweep: pulse width against sensor capacitance over +-0.4 pF
* ============================================================================
* sweep.sp             pulse width against dC, and the static trip point
* ============================================================================

.include build/layout/pwcdc_core_wired.spice
.include benches/fixture.spice
.include benches/sweep_points.spice

.end
