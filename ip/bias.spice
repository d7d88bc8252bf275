* bias: beta-multiplier reference with seven 1 uA PMOS outputs
.subckt bias IB_HS1 IB_HS2 IB_CLK IB_RAMP IB_EA IB_PWM IB_BUF VO_CTL VSS

* core pair in weak inversion
XMN1 NG NG VSS VSS sg13_hv_nmos w=40u l=2u ng=4
XMN2 NP NG NS VSS sg13_hv_nmos w=40u l=2u ng=4 m=8 $ K = 8 against MN1 gives about 75 mV across RS
XRS NS VSS VSS rppd w=0.5u l=120u $ 1 uA at 37 C, near 58 kohm

* PMOS mirror, long L so the outputs hold 1 uA across their headroom
XMP1 NP NP VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u
XMP2 NG NP VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u

* outputs
XMO1 IB_HS1 NP VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u
XMO2 IB_HS2 NP VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u
XMO3 IB_CLK NP VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u
XMO4 IB_RAMP NP VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u
XMO5 IB_EA NP VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u
XMO6 IB_PWM NP VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u
XMO7 IB_BUF NP VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u

* start-up
* tens of nA pull-up, long L
XMS1 NX VSS VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=80u
XMS2 NX NG VSS VSS sg13_hv_nmos w=10u l=1u
XMS3 NP NX NG VSS sg13_hv_nmos w=1u l=1u
.ends
