* AC1 against AC2 clock comparator
.subckt clock_comparator AC1 AC2 IB CLK1 VO_CTL VSS

* bias
XM0 IB IB VSS VSS sg13_hv_nmos w=4u l=4u $ terminates the 1 uA bias, sets the input gate level

* common-gate input stage
* The inputs reach only the sources, so AC1 and AC2 may swing from below VSS to above VO_CTL.
* The load resistors also cap each branch current when an input goes below VSS.
XM1 d1 IB AC2 VSS sg13_hv_nmos w=28u l=4u $ 8 uA, 0.7 mV sigma, near the density of XM0
XM2 d2 IB AC1 VSS sg13_hv_nmos w=28u l=4u $ 8 uA, 0.7 mV sigma, near the density of XM0
XR1 VO_CTL d1 VSS rppd w=0.5u l=185u $ 95 kohm, gain near 20 with 5 ns at the drain
XR2 VO_CTL d2 VSS rppd w=0.5u l=185u $ 95 kohm, gain near 20 with 5 ns at the drain

* second stage
XMT tail IB VSS VSS sg13_hv_nmos w=12u l=4u $ 3 uA tail
XMA ma d2 tail VSS sg13_hv_nmos w=6u l=1u $ 6 um2, its offset over the first-stage gain near 0.2 mV
XMB out2 d1 tail VSS sg13_hv_nmos w=6u l=1u $ 6 um2, its offset over the first-stage gain near 0.2 mV
XMLA ma ma VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u $ mirror load
XMLB out2 ma VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u $ mirror load

* output buffer
XMP3 out3 out2 VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ small load on the second stage
XMN3 out3 out2 VSS VSS sg13_hv_nmos w=1u l=0.45u $ small load on the second stage
XMP4 CLK1 out3 VO_CTL VO_CTL sg13_hv_pmos w=6u l=0.4u $ drives level_down and zvs_driver
XMN4 CLK1 out3 VSS VSS sg13_hv_nmos w=3u l=0.45u $ drives level_down and zvs_driver

.ends clock_comparator
