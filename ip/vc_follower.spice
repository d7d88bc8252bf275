* vc_follower: rail-to-rail unity-gain buffer of a control voltage for the offset gates
.subckt vc_follower IN OUT NB VO_CTL VSS

* The follower stays biased while the half side sleeps. Its input pair holds
* about 20 fC of channel charge on the control capacitor, and switching it would
* kick VC by some 15 mV at every wake-up.

* PMOS bias
XMNP PB NB VSS VSS sg13_hv_nmos w=2u l=8u $ 1 uA, same unit as the diode
XMPB PB PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u $ reference for the PMOS tail

* NMOS pair into a PMOS mirror, works from about 0.9 V up
XMNT TAIL_N NB VSS VSS sg13_hv_nmos w=2u l=8u $ 1 uA tail
XMN1 DN IN TAIL_N VSS sg13_hv_nmos w=10u l=0.5u $ weak inversion, low input threshold
XMN2 OUT OUT TAIL_N VSS sg13_hv_nmos w=10u l=0.5u $ twin of XMN1
XMPD DN DN VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u $ mirror diode
XMPM OUT DN VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u $ copy of XMPD

* PMOS pair into an NMOS mirror, works up to about 0.9 V
* The pair wells sit on the tail so the pair keeps its low threshold near the rail.
XMPT TAIL_P PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u $ 1 uA tail
XMP1 DP IN TAIL_P TAIL_P sg13_hv_pmos w=20u l=0.5u $ weak inversion, low input threshold
XMP2 OUT OUT TAIL_P TAIL_P sg13_hv_pmos w=20u l=0.5u $ twin of XMP1
XMND DP DP VSS VSS sg13_hv_nmos w=8u l=2u $ wide, pulls OUT down to about 0.1 V
XMNM OUT DP VSS VSS sg13_hv_nmos w=8u l=2u $ copy of XMND

* decoupling
* Holds the offset gates against the channel charge that the comparator's offset
* devices take as AC swings, so no kick reaches the control capacitor.
XCD OUT VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF
.ends vc_follower
