* edge_logic: sampler clocks, offset selects and amplifier windows from GP
.subckt edge_logic GP EN CLK_ON CLK_OFF WIN_ON WIN_OFF S_ON S_OFF FREEZE VO_CTL VSS

* GP buffers
XP1 GPB GP VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ sized for the load it drives
XN1 GPB GP VSS VSS sg13_hv_nmos w=2u l=0.45u $ sized for the load it drives
XP2 GPS GPB VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum logic
XN2 GPS GPB VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum logic

* conduction offset select
XP3 SOFFB GPB VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ sized for the load it drives
XN3 SOFFB GPB VSS VSS sg13_hv_nmos w=2u l=0.45u $ sized for the load it drives
XP4 S_OFF SOFFB VO_CTL VO_CTL sg13_hv_pmos w=8u l=0.4u $ sized for the load it drives
XN4 S_OFF SOFFB VSS VSS sg13_hv_nmos w=4u l=0.45u $ sized for the load it drives

* on-offset select, about 25 ns after turn-off
* S_ON must wait until AC has fallen well below VO, or the large on-offset
* would turn MP straight back on after every turn-off.
* 60 kohm and 0.9 pF
XR1 GPS SOND_RC VSS rppd w=0.5u l=117u $ 60 kohm at 256 ohm/sq
XC1 SOND_RC VSS cap_cmim w=24.5u l=24.5u $ 900 fF
XN5 SOND_RC GPB VSS VSS sg13_hv_nmos w=2u l=0.45u $ fast reset of the RC node
XP5 SOND_B SOND_RC VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=2u $ long, slow edge without crowbar current
XN6 SOND_B SOND_RC VSS VSS sg13_hv_nmos w=0.5u l=2u $ long, slow edge without crowbar current
XP6 SOND SOND_B VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum logic
XN7 SOND SOND_B VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum logic
XP7 SONB SOND VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ sized for the load it drives
XN8 SONB SOND VSS VSS sg13_hv_nmos w=2u l=0.45u $ sized for the load it drives
XP8 S_ON SONB VO_CTL VO_CTL sg13_hv_pmos w=8u l=0.4u $ sized for the load it drives
XN9 S_ON SONB VSS VSS sg13_hv_nmos w=4u l=0.45u $ sized for the load it drives

* off-sample timing, GP delayed about 2 ns
* 5 kohm and 80 fF
XR2 GPS GPD_RC VSS rppd w=0.5u l=9.75u $ 5 kohm at 256 ohm/sq
XC2 GPD_RC VSS cap_cmim w=7.3u l=7.3u $ 80 fF
XP9 GPDB GPD_RC VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum logic
XN10 GPDB GPD_RC VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum logic
XP10 GPD GPDB VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum logic
XN11 GPD GPDB VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum logic

* enable after 0X, about two carrier cycles
XP11 ENB EN VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum logic
XN12 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum logic
XP12 ENS ENB VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum logic
XN13 ENS ENB VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum logic
* 200 kohm and 2 pF
XR3 ENS ENOK_RC VSS rppd w=0.5u l=390u $ 200 kohm at 256 ohm/sq
XC3 ENOK_RC VSS cap_cmim w=36.5u l=36.5u $ 1998 fF
XN14 ENOK_RC ENB VSS VSS sg13_hv_nmos w=2u l=0.45u $ fast reset of the RC node
XP13 ENOK_B ENOK_RC VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=2u $ long, slow edge without crowbar current
XN15 ENOK_B ENOK_RC VSS VSS sg13_hv_nmos w=0.5u l=2u $ long, slow edge without crowbar current
XP14 ENOK ENOK_B VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum logic
XN16 ENOK ENOK_B VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum logic

* window enable
XP15 FREEZEB FREEZE VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum logic
XN17 FREEZEB FREEZE VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum logic
XP16 WINENB ENOK VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XP17 WINENB FREEZEB VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XN18 WINENB ENOK WINENB_0 VSS sg13_hv_nmos w=2u l=0.45u $ series NMOS doubled
XN19 WINENB_0 FREEZEB VSS VSS sg13_hv_nmos w=2u l=0.45u $ series NMOS doubled
XP18 WINEN WINENB VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XN20 WINEN WINENB VSS VSS sg13_hv_nmos w=1u l=0.45u $ series NMOS doubled

* on-window one-shot
* slow inverters stretch the set pulse to about 1 ns
XP19 GPBD1 GPB VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=2u $ long, slow edge without crowbar current
XN21 GPBD1 GPB VSS VSS sg13_hv_nmos w=0.5u l=2u $ long, slow edge without crowbar current
XP20 GPBD2 GPBD1 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=2u $ long, slow edge without crowbar current
XN22 GPBD2 GPBD1 VSS VSS sg13_hv_nmos w=0.5u l=2u $ long, slow edge without crowbar current
XP21 GPBD3 GPBD2 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=2u $ long, slow edge without crowbar current
XN23 GPBD3 GPBD2 VSS VSS sg13_hv_nmos w=0.5u l=2u $ long, slow edge without crowbar current
XP22 SETONB GPB VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XP23 SETONB GPBD3 VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XN24 SETONB GPB SETONB_0 VSS sg13_hv_nmos w=2u l=0.45u $ series NMOS doubled
XN25 SETONB_0 GPBD3 VSS VSS sg13_hv_nmos w=2u l=0.45u $ series NMOS doubled
XP24 SETON SETONB VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XN26 SETON SETONB VSS VSS sg13_hv_nmos w=1u l=0.45u $ series NMOS doubled
XP25 QON_0 RSTON VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ series PMOS widened
XP26 QON QONB QON_0 VO_CTL sg13_hv_pmos w=4u l=0.4u $ series PMOS widened
XN27 QON RSTON VSS VSS sg13_hv_nmos w=1u l=0.45u $ series PMOS widened
XN28 QON QONB VSS VSS sg13_hv_nmos w=1u l=0.45u $ series PMOS widened
XP27 QONB_0 SETON VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ series PMOS widened
XP28 QONB QON QONB_0 VO_CTL sg13_hv_pmos w=4u l=0.4u $ series PMOS widened
XN29 QONB SETON VSS VSS sg13_hv_nmos w=1u l=0.45u $ series PMOS widened
XN30 QONB QON VSS VSS sg13_hv_nmos w=1u l=0.45u $ series PMOS widened
XP29 QONN QON VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series PMOS widened
XN31 QONN QON VSS VSS sg13_hv_nmos w=1u l=0.45u $ series PMOS widened
* 100 kohm and 0.57 pF, about 40 ns
XR4 QON RSTON_RC VSS rppd w=0.5u l=195u $ 100 kohm at 256 ohm/sq
XC4 RSTON_RC VSS cap_cmim w=19.5u l=19.5u $ 570 fF
XN32 RSTON_RC QONN VSS VSS sg13_hv_nmos w=2u l=0.45u $ fast reset of the RC node
XP30 RSTON_B RSTON_RC VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=2u $ long, slow edge without crowbar current
XN33 RSTON_B RSTON_RC VSS VSS sg13_hv_nmos w=0.5u l=2u $ long, slow edge without crowbar current
XP31 RSTON RSTON_B VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum logic
XN34 RSTON RSTON_B VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum logic
XP32 WONB QON VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XP33 WONB WINEN VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XN35 WONB QON WONB_0 VSS sg13_hv_nmos w=2u l=0.45u $ series NMOS doubled
XN36 WONB_0 WINEN VSS VSS sg13_hv_nmos w=2u l=0.45u $ series NMOS doubled
XP34 WIN_ON WONB VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XN37 WIN_ON WONB VSS VSS sg13_hv_nmos w=1u l=0.45u $ series NMOS doubled

* off-window one-shot
XP35 GPDD1 GPD VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=2u $ long, slow edge without crowbar current
XN38 GPDD1 GPD VSS VSS sg13_hv_nmos w=0.5u l=2u $ long, slow edge without crowbar current
XP36 GPDD2 GPDD1 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=2u $ long, slow edge without crowbar current
XN39 GPDD2 GPDD1 VSS VSS sg13_hv_nmos w=0.5u l=2u $ long, slow edge without crowbar current
XP37 GPDD3 GPDD2 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=2u $ long, slow edge without crowbar current
XN40 GPDD3 GPDD2 VSS VSS sg13_hv_nmos w=0.5u l=2u $ long, slow edge without crowbar current
XP38 SETOFFB GPD VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XP39 SETOFFB GPDD3 VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XN41 SETOFFB GPD SETOFFB_0 VSS sg13_hv_nmos w=2u l=0.45u $ series NMOS doubled
XN42 SETOFFB_0 GPDD3 VSS VSS sg13_hv_nmos w=2u l=0.45u $ series NMOS doubled
XP40 SETOFF SETOFFB VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XN43 SETOFF SETOFFB VSS VSS sg13_hv_nmos w=1u l=0.45u $ series NMOS doubled
XP41 QOFF_0 RSTOFF VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ series PMOS widened
XP42 QOFF QOFFB QOFF_0 VO_CTL sg13_hv_pmos w=4u l=0.4u $ series PMOS widened
XN44 QOFF RSTOFF VSS VSS sg13_hv_nmos w=1u l=0.45u $ series PMOS widened
XN45 QOFF QOFFB VSS VSS sg13_hv_nmos w=1u l=0.45u $ series PMOS widened
XP43 QOFFB_0 SETOFF VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ series PMOS widened
XP44 QOFFB QOFF QOFFB_0 VO_CTL sg13_hv_pmos w=4u l=0.4u $ series PMOS widened
XN46 QOFFB SETOFF VSS VSS sg13_hv_nmos w=1u l=0.45u $ series PMOS widened
XN47 QOFFB QOFF VSS VSS sg13_hv_nmos w=1u l=0.45u $ series PMOS widened
XP45 QOFFN QOFF VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series PMOS widened
XN48 QOFFN QOFF VSS VSS sg13_hv_nmos w=1u l=0.45u $ series PMOS widened
* 100 kohm and 0.57 pF, about 40 ns
XR5 QOFF RSTOFF_RC VSS rppd w=0.5u l=195u $ 100 kohm at 256 ohm/sq
XC5 RSTOFF_RC VSS cap_cmim w=19.5u l=19.5u $ 570 fF
XN49 RSTOFF_RC QOFFN VSS VSS sg13_hv_nmos w=2u l=0.45u $ fast reset of the RC node
XP46 RSTOFF_B RSTOFF_RC VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=2u $ long, slow edge without crowbar current
XN50 RSTOFF_B RSTOFF_RC VSS VSS sg13_hv_nmos w=0.5u l=2u $ long, slow edge without crowbar current
XP47 RSTOFF RSTOFF_B VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum logic
XN51 RSTOFF RSTOFF_B VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum logic
XP48 WOFFB QOFF VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XP49 WOFFB WINEN VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XN52 WOFFB QOFF WOFFB_0 VSS sg13_hv_nmos w=2u l=0.45u $ series NMOS doubled
XN53 WOFFB_0 WINEN VSS VSS sg13_hv_nmos w=2u l=0.45u $ series NMOS doubled
XP50 WIN_OFF WOFFB VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ series NMOS doubled
XN54 WIN_OFF WOFFB VSS VSS sg13_hv_nmos w=1u l=0.45u $ series NMOS doubled

* sampler clocks, high to track
* The on-sampler holds one gate after GP falls. Both samplers also hold for the
* whole window, so the amplifiers never integrate a moving input. The on-sampler
* starts to track only after the off-sample is taken, because the charge left on
* its hold capacitors kicks the shared level shifter outputs.
XP51 CLK_ON_0 GPB VO_CTL VO_CTL sg13_hv_pmos w=10u l=0.4u $ drives both sampler switch gates
XP52 CLK_ON_1 FREEZE CLK_ON_0 VO_CTL sg13_hv_pmos w=10u l=0.4u $ drives both sampler switch gates
XP53 CLK_ON_2 WIN_ON CLK_ON_1 VO_CTL sg13_hv_pmos w=10u l=0.4u $ drives both sampler switch gates
XP54 CLK_ON CLK_OFF CLK_ON_2 VO_CTL sg13_hv_pmos w=10u l=0.4u $ drives both sampler switch gates
XN55 CLK_ON GPB VSS VSS sg13_hv_nmos w=3u l=0.45u $ drives both sampler switch gates
XN56 CLK_ON FREEZE VSS VSS sg13_hv_nmos w=3u l=0.45u $ drives both sampler switch gates
XN57 CLK_ON WIN_ON VSS VSS sg13_hv_nmos w=3u l=0.45u $ drives both sampler switch gates
XN58 CLK_ON CLK_OFF VSS VSS sg13_hv_nmos w=3u l=0.45u $ drives both sampler switch gates
XP55 CLK_OFF_0 GPD VO_CTL VO_CTL sg13_hv_pmos w=8u l=0.4u $ drives both sampler switch gates
XP56 CLK_OFF_1 FREEZE CLK_OFF_0 VO_CTL sg13_hv_pmos w=8u l=0.4u $ drives both sampler switch gates
XP57 CLK_OFF WIN_OFF CLK_OFF_1 VO_CTL sg13_hv_pmos w=8u l=0.4u $ drives both sampler switch gates
XN59 CLK_OFF GPD VSS VSS sg13_hv_nmos w=3u l=0.45u $ drives both sampler switch gates
XN60 CLK_OFF FREEZE VSS VSS sg13_hv_nmos w=3u l=0.45u $ drives both sampler switch gates
XN61 CLK_OFF WIN_OFF VSS VSS sg13_hv_nmos w=3u l=0.45u $ drives both sampler switch gates
.ends edge_logic
