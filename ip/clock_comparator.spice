* AC1 against AC2 clock comparator
.subckt clock_comparator AC1 AC2 IB CLK1 VO_CTL VSS

* bias
XM0 IB IB VSS VSS sg13_hv_nmos w=4u l=4u $ terminates the 1 uA bias
XMT tail IB VSS VSS sg13_hv_nmos w=20u l=4u $ 5 uA tail
XMS pb IB VSS VSS sg13_hv_nmos w=2u l=4u $ 0.5 uA
XMPB pb pb VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u $ 0.5 uA
XMPF gate pb VO_CTL VO_CTL sg13_hv_pmos w=6u l=4u $ 1.5 uA into the gate diodes

* gate bias
* The common gate sits one diode drop above the lower of AC1 and AC2, so the input pair keeps its
* current at any common mode in 0X. The pair then shares a fixed total of seven times the diode
* current, so it never saturates in 1X and recovers within a cycle when MS closes.
XMF1 gate gate AC1 VSS sg13_hv_nmos w=4u l=4u $ 1/7 of the input pair
XMF2 gate gate AC2 VSS sg13_hv_nmos w=4u l=4u $ 1/7 of the input pair

* common-gate input stage
XM1 d1 gate AC2 VSS sg13_hv_nmos w=28u l=4u $ 5.5 uA, 112 um2 for about 0.9 mV sigma
XM2 d2 gate AC1 VSS sg13_hv_nmos w=28u l=4u $ 5.5 uA, 112 um2 for about 0.9 mV sigma
XR1 VO_CTL d1 VSS rppd w=0.5u l=214u $ 110 kohm, 0.6 V drop
XR2 VO_CTL d2 VSS rppd w=0.5u l=214u $ 110 kohm, 0.6 V drop

* second stage
XMA ma d2 tail VSS sg13_hv_nmos w=6u l=1u $ 6 um2, small against the first-stage gain
XMB out2 d1 tail VSS sg13_hv_nmos w=6u l=1u $ 6 um2, small against the first-stage gain
XMLA ma ma VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u $ mirror load
XMLB out2 ma VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u $ mirror load

* output buffer
XMP3 out3 out2 VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ small load on the second stage
XMN3 out3 out2 VSS VSS sg13_hv_nmos w=1u l=0.45u $ small load on the second stage
XMP4 CLK1 out3 VO_CTL VO_CTL sg13_hv_pmos w=6u l=0.4u $ drives level_down and zvs_driver
XMN4 CLK1 out3 VSS VSS sg13_hv_nmos w=3u l=0.45u $ drives level_down and zvs_driver

.ends clock_comparator
