* edge_logic: sampler clocks, offset selects and amplifier windows from GP
.subckt edge_logic GP EN CLK_ON CLK_OFF WIN_ON WIN_OFF S_ON S_OFF FREEZE VO_CTL VSS

* conduction offset select, also the inverted GP for everything below
XP1 S_OFF GP VO_CTL VO_CTL sg13_hv_pmos w=16u l=0.4u $ drives two 20 um offset switches
XN1 S_OFF GP VSS VSS sg13_hv_nmos w=8u l=0.45u $ drives two 20 um offset switches

* GP delayed for the off-sample
* The off-sample is taken about 3 ns after GP rises, once MP is off and AC has
* started to fall. The off-loop nulls the sampled AC minus VO, so this delay sets
* where turn-off settles, and steeply: at tt 25 kohm settles 1.4 ns late and
* 52 kohm 2.2 ns early.
XR1 S_OFF GP_DELAY_RC VSS rppd w=0.5u l=46u $ 24 kohm, the best balance of slow and fast
XC1 GP_DELAY_RC VSS cap_cmim w=4.5u l=4.5u $ 30 fF, hold about 3 ns after GP
XP2 GP_DELAY GP_DELAY_RC VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ five gate loads
XN2 GP_DELAY GP_DELAY_RC VSS VSS sg13_hv_nmos w=1u l=0.45u $ five gate loads

* off-sampler clock, low holds
XP3 CLK_OFF_STACK FREEZE VO_CTL VO_CTL sg13_hv_pmos w=8u l=0.4u $ two in series, track edge
XP4 CLK_OFF GP_DELAY CLK_OFF_STACK VO_CTL sg13_hv_pmos w=8u l=0.4u $ two in series, track edge
XN3 CLK_OFF GP_DELAY VSS VSS sg13_hv_nmos w=3u l=0.45u $ fast hold edge into two switch gates
XN4 CLK_OFF FREEZE VSS VSS sg13_hv_nmos w=1u l=0.45u $ static hold

* on-sampler clock, low holds
* Tracking resumes only after the off-sample is taken, because the charge that the
* on-switches take from the shared shifter outputs would disturb it.
XP5 CLK_ON_STACK1 FREEZE VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ weak, the track edge waits for the off-sample
XP6 CLK_ON_STACK2 CLK_OFF CLK_ON_STACK1 VO_CTL sg13_hv_pmos w=2u l=0.4u $ weak, the track edge waits for the off-sample
XP7 CLK_ON S_OFF CLK_ON_STACK2 VO_CTL sg13_hv_pmos w=2u l=0.4u $ weak, the track edge waits for the off-sample
XN5 CLK_ON S_OFF VSS VSS sg13_hv_nmos w=6u l=0.45u $ hold within 0.5 ns of GP
XN6 CLK_ON CLK_OFF VSS VSS sg13_hv_nmos w=1u l=0.45u $ static hold
XN7 CLK_ON FREEZE VSS VSS sg13_hv_nmos w=1u l=0.45u $ static hold

* on-window timer, about 40 ns from the on-sample
XP8 ON_TIMER S_OFF VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ recharge while GP is high
XR2 GP_DELAY ON_TIMER VSS rppd w=0.5u l=520u $ 270 kohm
XC2 ON_TIMER VSS cap_cmim w=8.2u l=8.2u $ 100 fF
XP9 ON_DONE ON_TIMER VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=2u $ weak, limits crowbar on the slow input
XN8 ON_DONE ON_TIMER VSS VSS sg13_hv_nmos w=1u l=0.45u $ low threshold, near 0.7 V

* on-window
XP10 WIN_ON_STACK1 EN_WAIT VO_CTL VO_CTL sg13_hv_pmos w=1.5u l=0.4u $ light load, low crowbar
XP11 WIN_ON_STACK2 ON_DONE WIN_ON_STACK1 VO_CTL sg13_hv_pmos w=1.5u l=0.4u $ light load, low crowbar
XP12 WIN_ON GP_DELAY WIN_ON_STACK2 VO_CTL sg13_hv_pmos w=1.5u l=0.4u $ light load, low crowbar
XN9 WIN_ON GP_DELAY VSS VSS sg13_hv_nmos w=1u l=0.45u $ light load
XN10 WIN_ON ON_DONE VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ light load
XN11 WIN_ON EN_WAIT VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ light load

* off-window timer and on-offset select
* The on-offset returns only when the off-window ends, about 40 ns after turn-off,
* when AC is far below VO. Earlier, the large on-offset would turn MP back on.
XP13 OFF_TIMER GP_DELAY VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ fast reset, clears S_ON at turn-on
XR3 S_OFF OFF_TIMER VSS rppd w=0.5u l=520u $ 270 kohm
XC3 OFF_TIMER VSS cap_cmim w=8.2u l=8.2u $ 100 fF
XP14 S_ON OFF_TIMER VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ weak, limits crowbar, slow rise is harmless
XN12 S_ON OFF_TIMER VSS VSS sg13_hv_nmos w=2u l=0.45u $ clears two 20 um offset switches

* off-window
XP15 WIN_OFF_STACK1 EN_WAIT VO_CTL VO_CTL sg13_hv_pmos w=1.5u l=0.4u $ light load, low crowbar
XP16 WIN_OFF_STACK2 S_ON WIN_OFF_STACK1 VO_CTL sg13_hv_pmos w=1.5u l=0.4u $ light load, low crowbar
XP17 WIN_OFF CLK_OFF WIN_OFF_STACK2 VO_CTL sg13_hv_pmos w=1.5u l=0.4u $ light load, low crowbar
XN13 WIN_OFF CLK_OFF VSS VSS sg13_hv_nmos w=1u l=0.45u $ light load
XN14 WIN_OFF S_ON VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ light load
XN15 WIN_OFF EN_WAIT VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ light load

* windows shut after EN rises and while FREEZE is high
* The timer counts from EN itself, so it draws no current in 0X. While FREEZE is
* high it draws 1.8 V over XR4, which only happens in test mode.
XP18 EN_B EN VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ minimum logic
XN16 EN_B EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum logic
XR4 EN EN_TIMER VSS rppd w=0.5u l=1230u $ 640 kohm
XC4 EN_TIMER VSS cap_cmim w=14.1u l=14.1u $ 300 fF, about 1.5 carrier cycles
XN17 EN_TIMER EN_B VSS VSS sg13_hv_nmos w=1u l=0.45u $ clears the timer in 0X
XN18 EN_TIMER FREEZE VSS VSS sg13_hv_nmos w=1u l=0.45u $ clears the timer while frozen
XP19 EN_WAIT EN_TIMER VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ drives two window gates
XN19 EN_WAIT EN_TIMER VSS VSS sg13_hv_nmos w=0.5u l=2u $ weak, limits crowbar on the slow input
.ends edge_logic
