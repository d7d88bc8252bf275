* pwm_comparator: P high while RAMP is above EA
.subckt pwm_comparator EA RAMP P IB VO_CTL VSS

* bias
* 1 uA termination, long L for mirror accuracy
XMNB IB IB VSS VSS sg13_hv_nmos w=2u l=2u
XMNP PB IB VSS VSS sg13_hv_nmos w=2u l=2u
XMPB PB PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u

* input pair, PMOS so that 0 V inputs work
* 3 uA tail
XMPT TAIL PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u m=3
XMP1 XD RAMP TAIL VO_CTL sg13_hv_pmos w=4u l=1u $ near weak inversion at 1.5 uA each, small to keep Y light
XMP2 Y EA TAIL VO_CTL sg13_hv_pmos w=4u l=1u
XMN3 XD XD VSS VSS sg13_hv_nmos w=1u l=0.5u $ mirror load, small because Y swings almost rail to rail on each decision
XMN4 Y XD VSS VSS sg13_hv_nmos w=1u l=0.5u

* gain stage
* 2 uA load
XMP5 Z PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u m=2
XMN5 Z Y VSS VSS sg13_hv_nmos w=1.33u l=0.5u $ 4/3 of MN3 so that Y sits at the mirror level

* output inverter
* small devices, Z moves slowly and this limits the crossover current
XMPO P Z VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNO P Z VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends
