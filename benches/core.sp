* pwcdc core: pulse width against sensor capacitance, macro extracted whole
* ============================================================================
* core.sp              sweep of the assembled macro as one extracted cell
* ============================================================================

.include benches/fixture.spice
.include benches/sweep_points.spice

.end
