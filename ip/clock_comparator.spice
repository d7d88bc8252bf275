* AC1 against AC2 clock comparator
.subckt clock_comparator AC1 AC2 IB CLK1 VO_CTL VSS

* bias
XM0 IB IB VSS VSS sg13_hv_nmos w=4u l=4u $ terminates the 1 uA bias
XMT tail IB VSS VSS sg13_hv_nmos w=24u l=4u $ 3 uA tail
XMS pb IB VSS VSS sg13_hv_nmos w=2u l=4u $ 0.5 uA for the floating diode
XMPB pb pb VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u $ 0.5 uA, long for mirror accuracy
XMPF gate pb VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u $ 0.5 uA, long for mirror accuracy

* input common mode and gate bias
XRC1 AC1 cm VSS rppd w=0.5u l=195u $ 100 kohm
XRC2 AC2 cm VSS rppd w=0.5u l=195u $ 100 kohm
XMF gate gate cm VSS sg13_hv_nmos w=4u l=4u $ 0.5 uA diode on the input common mode

* common-gate input stage
XM1 d1 gate AC2 VSS sg13_hv_nmos w=28u l=4u $ 8 uA
XM2 d2 gate AC1 VSS sg13_hv_nmos w=28u l=4u $ 8 uA
XR1 VO_CTL d1 VSS rppd w=0.5u l=185u $ 95 kohm
XR2 VO_CTL d2 VSS rppd w=0.5u l=185u $ 95 kohm

* second stage
XMA ma d2 tail VSS sg13_hv_nmos w=6u l=1u $ 6 um2
XMB out2 d1 tail VSS sg13_hv_nmos w=6u l=1u $ 6 um2
XMLA ma ma VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u $ mirror load
XMLB out2 ma VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u $ mirror load

* output buffer
XMP3 out3 out2 VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ small load on the second stage
XMN3 out3 out2 VSS VSS sg13_hv_nmos w=1u l=0.45u $ small load on the second stage
XMP4 CLK1 out3 VO_CTL VO_CTL sg13_hv_pmos w=6u l=0.4u $ drives level_down and zvs_driver
XMN4 CLK1 out3 VSS VSS sg13_hv_nmos w=3u l=0.45u $ drives level_down and zvs_driver

.ends clock_comparator
