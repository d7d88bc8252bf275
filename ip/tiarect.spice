* tiarect top level
.subckt tiarect AC1 AC2 VO VO_DRV VO_CTL VSS DVDD RST_N VREF TEST READ_OUT

* power path
xpower AC1 AC2 VO GP1 GP2 GS VSS power_stage
xdriver1 OUT1 STU GP1 VO_DRV VSS gate_driver
xdriver2 OUT2 STU GP2 VO_DRV VSS gate_driver
xzvs AC1 AC2 P CLK1 FORCE_1X MIN_BURST WAKE VO_LOW STU GS EN AWAKE VO_CTL VSS zvs_driver
xclock AC1 AC2 IB_CLK CLK1 VO_CTL VSS clock_comparator
xstartup STU VO_LOW VO_CTL VSS startup

* delay-compensated half sides
xside1 AC1 VO GP1 EN AWAKE FREEZE OUT1 VC_ON1 VC_OFF1 IB_HS1 VO_CTL VSS halfside
xside2 AC2 VO GP2 EN AWAKE FREEZE OUT2 VC_ON2 VC_OFF2 IB_HS2 VO_CTL VSS halfside

* PWM loop
xbias IB_HS1 IB_HS2 IB_CLK IB_RAMP IB_EA IB_PWM IB_BUF VO_CTL VSS bias
xramp IB_RAMP RAMP_RST RAMP VO_CTL VSS ramp
xerror VO VREF EA IB_EA FORCE_1X VO_CTL VSS pwm_ea
xpwm EA RAMP P IB_PWM VO_CTL VSS pwm_comparator

* test readout
xmux VC_ON1 VC_OFF1 VC_ON2 VC_OFF2 SEL0 SEL1 READ_EN MUX_OUT VO_CTL VSS readout_mux
xbuffer MUX_OUT READ_EN IB_BUF READ_OUT VO_CTL VSS readout_buffer

* crossings to and from the logic supply
xdown_clock CLK1 CLK1_D DVDD VO_CTL VSS level_down
xdown_stu STU STU_D DVDD VO_CTL VSS level_down
xup_reset RAMP_RST_D RAMP_RST DVDD VO_CTL VSS level_up
xup_force FORCE_1X_D FORCE_1X DVDD VO_CTL VSS level_up
xup_freeze FREEZE_D FREEZE DVDD VO_CTL VSS level_up
xup_sel0 SEL0_D SEL0 DVDD VO_CTL VSS level_up
xup_sel1 SEL1_D SEL1 DVDD VO_CTL VSS level_up
xup_read READ_EN_D READ_EN DVDD VO_CTL VSS level_up
xup_wake WAKE_D WAKE DVDD VO_CTL VSS level_up
xup_burst MIN_BURST_D MIN_BURST DVDD VO_CTL VSS level_up

* mode controller
* The controller runs from rtl/mode_controller.sv in Icarus through d_cosim. Its bridges stand for
* the standard-cell pins: 1 kohm and 5 fF on each output, thresholds at half of DVDD.
amode_in [CLK1_D RST_N STU_D TEST] [clock_bit reset_bit stu_bit test_bit] logic_in
amode [clock_bit reset_bit stu_bit test_bit]
+ [ramp_rst_bit force_bit freeze_bit sel0_bit sel1_bit read_bit wake_bit burst_bit] mode_controller
amode_out [ramp_rst_bit force_bit freeze_bit sel0_bit sel1_bit read_bit wake_bit burst_bit]
+ [RAMP_RST_L FORCE_1X_L FREEZE_L SEL0_L SEL1_L READ_EN_L WAKE_L MIN_BURST_L] logic_out
rcell_reset RAMP_RST_L RAMP_RST_D 1k
rcell_force FORCE_1X_L FORCE_1X_D 1k
rcell_freeze FREEZE_L FREEZE_D 1k
rcell_sel0 SEL0_L SEL0_D 1k
rcell_sel1 SEL1_L SEL1_D 1k
rcell_read READ_EN_L READ_EN_D 1k
rcell_wake WAKE_L WAKE_D 1k
rcell_burst MIN_BURST_L MIN_BURST_D 1k
xwire_reset RAMP_RST_D VSS cparasitic c=5f
xwire_force FORCE_1X_D VSS cparasitic c=5f
xwire_freeze FREEZE_D VSS cparasitic c=5f
xwire_sel0 SEL0_D VSS cparasitic c=5f
xwire_sel1 SEL1_D VSS cparasitic c=5f
xwire_read READ_EN_D VSS cparasitic c=5f
xwire_wake WAKE_D VSS cparasitic c=5f
xwire_burst MIN_BURST_D VSS cparasitic c=5f
.model logic_in adc_bridge in_low={vdd_d/2} in_high={vdd_d/2} rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd_d} t_rise=0.3n t_fall=0.3n input_load=1e-15
.model mode_controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/mode_controller.vvp"]

* long control wires
xwire_en EN VSS cparasitic c=40f
xwire_freeze_hv FREEZE VSS cparasitic c=40f
xwire_stu STU VSS cparasitic c=40f
xwire_clock CLK1 VSS cparasitic c=20f
xwire_awake AWAKE VSS cparasitic c=40f
.ends tiarect
