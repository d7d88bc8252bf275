* readout_mux: one of four control voltages onto OUT, break before make
.subckt readout_mux VC_ON1 VC_OFF1 VC_ON2 VC_OFF2 SEL0 SEL1 EN OUT VO_CTL VSS

* select inverters
XMPS0 SEL0B SEL0 VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNS0 SEL0B SEL0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPS1 SEL1B SEL1 VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNS1 SEL1B SEL1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* path 1, VC_ON1
XMPA1 NOR1M SEL1 VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u
XMPB1 DEC1 SEL0 NOR1M VO_CTL sg13_hv_pmos w=2u l=0.4u
XMNA1 DEC1 SEL1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNB1 DEC1 SEL0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPD1A DLY1A DEC1 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=8u $ long L, about 10 ns, which is the break before the next gate closes
XMND1A DLY1A DEC1 VSS VSS sg13_hv_nmos w=0.5u l=8u
XMPD1B DLY1 DLY1A VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=8u
XMND1B DLY1 DLY1A VSS VSS sg13_hv_nmos w=0.5u l=8u
XMPN1A GATE1B EN VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ gate closes only once the select and its delayed copy agree, and opens at once
XMPN1B GATE1B DEC1 VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMPN1C GATE1B DLY1 VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNN1A GATE1B EN NAND1M VSS sg13_hv_nmos w=1.5u l=0.45u
XMNN1B NAND1M DEC1 NAND1N VSS sg13_hv_nmos w=1.5u l=0.45u
XMNN1C NAND1N DLY1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XMPG1 GATE1 GATE1B VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNG1 GATE1 GATE1B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNT1 VC_ON1 GATE1 OUT VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum transmission gate, C_C has no DC load so R_on hardly matters
XMPT1 VC_ON1 GATE1B OUT VO_CTL sg13_hv_pmos w=0.5u l=0.4u

* path 2, VC_OFF1
XMPA2 NOR2M SEL1 VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u
XMPB2 DEC2 SEL0B NOR2M VO_CTL sg13_hv_pmos w=2u l=0.4u
XMNA2 DEC2 SEL1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNB2 DEC2 SEL0B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPD2A DLY2A DEC2 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=8u
XMND2A DLY2A DEC2 VSS VSS sg13_hv_nmos w=0.5u l=8u
XMPD2B DLY2 DLY2A VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=8u
XMND2B DLY2 DLY2A VSS VSS sg13_hv_nmos w=0.5u l=8u
XMPN2A GATE2B EN VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMPN2B GATE2B DEC2 VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMPN2C GATE2B DLY2 VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNN2A GATE2B EN NAND2M VSS sg13_hv_nmos w=1.5u l=0.45u
XMNN2B NAND2M DEC2 NAND2N VSS sg13_hv_nmos w=1.5u l=0.45u
XMNN2C NAND2N DLY2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XMPG2 GATE2 GATE2B VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNG2 GATE2 GATE2B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNT2 VC_OFF1 GATE2 OUT VSS sg13_hv_nmos w=0.5u l=0.45u
XMPT2 VC_OFF1 GATE2B OUT VO_CTL sg13_hv_pmos w=0.5u l=0.4u

* path 3, VC_ON2
XMPA3 NOR3M SEL1B VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u
XMPB3 DEC3 SEL0 NOR3M VO_CTL sg13_hv_pmos w=2u l=0.4u
XMNA3 DEC3 SEL1B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNB3 DEC3 SEL0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPD3A DLY3A DEC3 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=8u
XMND3A DLY3A DEC3 VSS VSS sg13_hv_nmos w=0.5u l=8u
XMPD3B DLY3 DLY3A VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=8u
XMND3B DLY3 DLY3A VSS VSS sg13_hv_nmos w=0.5u l=8u
XMPN3A GATE3B EN VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMPN3B GATE3B DEC3 VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMPN3C GATE3B DLY3 VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNN3A GATE3B EN NAND3M VSS sg13_hv_nmos w=1.5u l=0.45u
XMNN3B NAND3M DEC3 NAND3N VSS sg13_hv_nmos w=1.5u l=0.45u
XMNN3C NAND3N DLY3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XMPG3 GATE3 GATE3B VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNG3 GATE3 GATE3B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNT3 VC_ON2 GATE3 OUT VSS sg13_hv_nmos w=0.5u l=0.45u
XMPT3 VC_ON2 GATE3B OUT VO_CTL sg13_hv_pmos w=0.5u l=0.4u

* path 4, VC_OFF2
XMPA4 NOR4M SEL1B VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u
XMPB4 DEC4 SEL0B NOR4M VO_CTL sg13_hv_pmos w=2u l=0.4u
XMNA4 DEC4 SEL1B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNB4 DEC4 SEL0B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPD4A DLY4A DEC4 VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=8u
XMND4A DLY4A DEC4 VSS VSS sg13_hv_nmos w=0.5u l=8u
XMPD4B DLY4 DLY4A VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=8u
XMND4B DLY4 DLY4A VSS VSS sg13_hv_nmos w=0.5u l=8u
XMPN4A GATE4B EN VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMPN4B GATE4B DEC4 VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMPN4C GATE4B DLY4 VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNN4A GATE4B EN NAND4M VSS sg13_hv_nmos w=1.5u l=0.45u
XMNN4B NAND4M DEC4 NAND4N VSS sg13_hv_nmos w=1.5u l=0.45u
XMNN4C NAND4N DLY4 VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XMPG4 GATE4 GATE4B VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNG4 GATE4 GATE4B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNT4 VC_OFF2 GATE4 OUT VSS sg13_hv_nmos w=0.5u l=0.45u
XMPT4 VC_OFF2 GATE4B OUT VO_CTL sg13_hv_pmos w=0.5u l=0.4u
.ends
