* ============================================================================
* corners.lib          locked corners for the block benches
* ============================================================================
* The sections give the kit's continuous models, temperature and rails of the
* four locked corners. Only the continuous models are read, because the
* blocks use no legacy, RF or SONOS device.

.lib tt
.lib corners.lib fet_tt
.lib corners.lib rc_nominal
.lib corners.lib models
.temp 27
.param vdd=1.80 vddd=1.80
.endl tt

.lib ss_cold
.lib corners.lib fet_ss
.lib corners.lib rc_high
.lib corners.lib models
.temp -40
.param vdd=1.71 vddd=1.89
.endl ss_cold

.lib ss_hot
.lib corners.lib fet_ss
.lib corners.lib rc_low
.lib corners.lib models
.temp 105
.param vdd=1.71 vddd=1.89
.endl ss_hot

.lib ff_hot
.lib corners.lib fet_ff
.lib corners.lib rc_high
.lib corners.lib models
.temp 105
.param vdd=1.89 vddd=1.71
.endl ff_hot

* ----------------------------------------------------------------------------
* Kit pieces
* ----------------------------------------------------------------------------

.lib fet_tt
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.endl fet_tt

.lib fet_ss
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.endl fet_ss

.lib fet_ff
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.endl fet_ff

.lib rc_nominal
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.endl rc_nominal

.lib rc_high
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.endl rc_high

.lib rc_low
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.endl rc_low

.lib models
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.endl models
