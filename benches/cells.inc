* Every block of tiarect, leaves first
.include ../ip/power_stage.spice
.include ../ip/gate_driver.spice
.include ../ip/zvs_driver.spice
.include ../ip/clock_comparator.spice
.include ../ip/startup.spice
.include ../ip/level_shift.spice
.include ../ip/sampler.spice
.include ../ip/error_amp.spice
.include ../ip/comparator.spice
.include ../ip/edge_logic.spice
.include ../ip/bias.spice
.include ../ip/ramp.spice
.include ../ip/pwm_ea.spice
.include ../ip/pwm_comparator.spice
.include ../ip/readout_mux.spice
.include ../ip/readout_buffer.spice
.include ../ip/level_up.spice
.include ../ip/level_down.spice
.include ../ip/vc_follower.spice
.include ../ip/halfside.spice
.include ../ip/tiarect.spice
