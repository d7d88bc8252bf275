* tiarect bridge and 0X shunt
.subckt power_stage AC1 AC2 VO GP1 GP2 GS VSS

* rail loads
* The wiring estimate (10 mohm per AC rail, 20 mohm on VO and VSS) is folded into the device
* widths below until the stage is drawn, and returns as extracted metal then. Milliohm resistors
* into these 2 pF nodes gave femtosecond time constants and stopped runs with 'timestep too small'.
XCP1 AC1 VSS cparasitic c=2p
XCP2 AC2 VSS cparasitic c=2p
XCPO VO VSS cparasitic c=2p

* cross-coupled NMOS
XMN1 AC1 AC2 VSS VSS sg13_hv_nmos w=8900u l=0.45u ng=890 $ 0.27 ohm at 1.75 V, slow, with 30 mohm of wiring folded in
XMN2 AC2 AC1 VSS VSS sg13_hv_nmos w=8900u l=0.45u ng=890 $ 0.27 ohm at 1.75 V, slow, with 30 mohm of wiring folded in

* PMOS diodes
XMP1 AC1 GP1 VO VO sg13_hv_pmos w=16100u l=0.40u ng=1610 $ 0.57 ohm at slow with 30 mohm of wiring folded in, gate near 22 pF
XMP2 AC2 GP2 VO VO sg13_hv_pmos w=16100u l=0.40u ng=1610 $ 0.57 ohm at slow with 30 mohm of wiring folded in, gate near 22 pF

* 0X shunt
XMS AC1 GS AC2 VSS sg13_hv_nmos w=22700u l=0.45u ng=2270 $ 0.105 ohm at slow with 20 mohm of wiring folded in

.ends power_stage
