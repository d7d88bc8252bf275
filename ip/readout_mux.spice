* readout_mux: one of four control voltages onto OUT, break before make
.subckt readout_mux VC_ON1 VC_OFF1 VC_ON2 VC_OFF2 SEL0 SEL1 EN OUT VO_CTL VSS

* select and enable inverters
XMPS0 SEL0_B SEL0 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=0.4u $ small inverter
XMNS0 SEL0_B SEL0 VSS VSS sg13_hv_nmos w=0.35u l=0.45u $ small inverter
XMPS1 SEL1_B SEL1 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=0.4u $ small inverter
XMNS1 SEL1_B SEL1 VSS VSS sg13_hv_nmos w=0.35u l=0.45u $ small inverter
XMPE EN_B EN VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=0.4u $ small inverter
XMNE EN_B EN VSS VSS sg13_hv_nmos w=0.35u l=0.45u $ small inverter

* decoder
* Two NOR stacks share one enable header and one SEL1 device each. The pull-ups are
* long so a gate closes a few ns after the old one opened (break before make). When
* SEL1 selects the other pair, or EN is low, a bridge joins the two outputs of a pair
* so the one SEL0 pull-down that is on discharges both.
XMPH TOP EN_B VO_CTL VO_CTL sg13_hv_pmos w=0.35u l=4u $ slow rise
XMPA PAIR1 SEL1 TOP VO_CTL sg13_hv_pmos w=0.35u l=4u $ slow rise
XMPB PAIR2 SEL1_B TOP VO_CTL sg13_hv_pmos w=0.35u l=4u $ slow rise
XMP1 GATE1 SEL0 PAIR1 VO_CTL sg13_hv_pmos w=0.35u l=10u $ slow rise
XMP2 GATE2 SEL0_B PAIR1 VO_CTL sg13_hv_pmos w=0.35u l=10u $ slow rise
XMP3 GATE3 SEL0 PAIR2 VO_CTL sg13_hv_pmos w=0.35u l=10u $ slow rise
XMP4 GATE4 SEL0_B PAIR2 VO_CTL sg13_hv_pmos w=0.35u l=10u $ slow rise
XMN1 GATE1 SEL0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ fast open
XMN2 GATE2 SEL0_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ fast open
XMN3 GATE3 SEL0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ fast open
XMN4 GATE4 SEL0_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ fast open
XMB1 GATE1 SEL1 GATE2 VSS sg13_hv_nmos w=0.5u l=0.45u $ small bridge
XMB2 GATE1 EN_B GATE2 VSS sg13_hv_nmos w=0.5u l=0.45u $ small bridge
XMB3 GATE3 SEL1_B GATE4 VSS sg13_hv_nmos w=0.5u l=0.45u $ small bridge
XMB4 GATE3 EN_B GATE4 VSS sg13_hv_nmos w=0.5u l=0.45u $ small bridge

* PMOS gate drive
* Strong pull-up and long pull-down, so a PMOS switch opens at once and closes late.
XMPI1 GATE1_B GATE1 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=0.4u $ fast open
XMNI1 GATE1_B GATE1 VSS VSS sg13_hv_nmos w=0.35u l=3u $ slow close
XMPI2 GATE2_B GATE2 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=0.4u $ fast open
XMNI2 GATE2_B GATE2 VSS VSS sg13_hv_nmos w=0.35u l=3u $ slow close
XMPI3 GATE3_B GATE3 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=0.4u $ fast open
XMNI3 GATE3_B GATE3 VSS VSS sg13_hv_nmos w=0.35u l=3u $ slow close
XMPI4 GATE4_B GATE4 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=0.4u $ fast open
XMNI4 GATE4_B GATE4 VSS VSS sg13_hv_nmos w=0.35u l=3u $ slow close

* transmission gates
* Smallest devices. C_C has no DC load, and every fF on OUT is charge taken from the
* next control capacitor at a step.
XMT1 VC_ON1 GATE1 OUT VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum width
XPT1 VC_ON1 GATE1_B OUT VO_CTL sg13_hv_pmos w=0.3u l=0.4u $ minimum width
XMT2 VC_OFF1 GATE2 OUT VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum width
XPT2 VC_OFF1 GATE2_B OUT VO_CTL sg13_hv_pmos w=0.3u l=0.4u $ minimum width
XMT3 VC_ON2 GATE3 OUT VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum width
XPT3 VC_ON2 GATE3_B OUT VO_CTL sg13_hv_pmos w=0.3u l=0.4u $ minimum width
XMT4 VC_OFF2 GATE4 OUT VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum width
XPT4 VC_OFF2 GATE4_B OUT VO_CTL sg13_hv_pmos w=0.3u l=0.4u $ minimum width
.ends
