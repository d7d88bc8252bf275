* power-on detector with latched STU, and the 0X enable level
.subckt startup STU VO_LOW VO_CTL VSS

* divider
XR1 VO_CTL tap VSS rppd w=0.5u l=635u $ 325 kohm, tap ratio near 0.8
XR2 tap tap_low VSS rppd w=0.5u l=473u $ 0.25 Mohm, second tap near 0.67 for the 0X enable
XR3 tap_low VSS VSS rppd w=0.5u l=2227u $ 1.16 Mohm, 1 uA in the divider at 1.8 V

* detector
* The detector runs near 1 V of gate drive, above its zero-temperature-coefficient point, to keep the trip flat from 0 C to 70 C.
XRL VO_CTL sense VSS rppd w=0.5u l=3900u $ 2 Mohm pull-up, under 1 uA once tripped
XMD sense tap VSS VSS sg13_hv_nmos w=0.5u l=10u $ strong inversion at 0.3 uA

* latch
* MH holds the sense node low once STU is up, until V_O falls near the NMOS threshold.
XMH sense STU VSS VSS sg13_hv_nmos w=0.5u l=6u $ weak, so the latch lets go near 0.8 V

* output buffer
XMP1 sense_b sense VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ minimum
XMN1 sense_b sense VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMP2 stu_b sense_b VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ minimum
XMN2 stu_b sense_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMP3 STU stu_b VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ drives the STU fan-out in a few ns
XMN3 STU stu_b VSS VSS sg13_hv_nmos w=2u l=0.45u $ drives the STU fan-out in a few ns

* 0X enable detector
* The twin of the STU detector on the lower tap trips near 1.6 V. It needs no reference, because
* the host's VREF comes from V_O too and is not there at first. VO_LOW blocks 0X.
XRL2 VO_CTL sense_low VSS rppd w=0.5u l=3900u $ twin of XRL
XMD2 sense_low tap_low VSS VSS sg13_hv_nmos w=0.5u l=10u $ twin of XMD
XMP4 low_b sense_low VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ minimum
XMN4 low_b sense_low VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMP5 VO_LOW low_b VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ minimum
XMN5 VO_LOW low_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum

.ends startup
