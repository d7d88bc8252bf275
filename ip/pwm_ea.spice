* pwm_ea: two-stage Miller error amplifier with divider, type-II network and output clamp
.subckt pwm_ea VO VREF EA IB HOLD VO_CTL VSS

* bias
* 1 uA termination, long L for mirror accuracy
XMNB IB IB VSS VSS sg13_hv_nmos w=2u l=2u
XMNP PB IB VSS VSS sg13_hv_nmos w=2u l=2u
XMPB PB PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u

* divider, 1.8 V to 1.2 V
* 1 Mohm top, 0.6 uA. The top resistor sets the compensator gain, and this value puts the loop
* crossover near 40 kHz.
XRT1 VO RT1 VSS rppd w=0.5u l=980u
XRT2 RT1 DIV VSS rppd w=0.5u l=980u
XRB1 DIV RB1 VSS rppd w=0.5u l=980u $ 2 Mohm bottom
XRB2 RB1 RB2 VSS rppd w=0.5u l=980u
XRB3 RB2 RB3 VSS rppd w=0.5u l=980u
XRB4 RB3 VSS VSS rppd w=0.5u l=980u

* input pair, NMOS at 1.2 V
* 2 uA tail
XMNT TAIL IB VSS VSS sg13_hv_nmos w=2u l=2u m=2
XMN1 D1 DIV TAIL VSS sg13_hv_nmos w=10u l=2u $ weak inversion at 1 uA, large area for matching
XMN2 V1 VREF TAIL VSS sg13_hv_nmos w=10u l=2u
XMP1 D1 D1 VO_CTL VO_CTL sg13_hv_pmos w=2u l=1u $ mirror load
XMP2 V1 D1 VO_CTL VO_CTL sg13_hv_pmos w=2u l=1u

* second stage
* current limit, 4 uA; in triode in normal operation
XMPL SL PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u m=4
XMP6 V2 V1 SL VO_CTL sg13_hv_pmos w=4u l=1u $ twice MP1 at 2 uA, so V1 rests at the mirror level
XMN6 V2 IB VSS VSS sg13_hv_nmos w=2u l=2u m=2 $ 2 uA sink
* The Miller capacitor is 1 pF, so the amplifier's roll-off in its network stays above the
* PWM loop crossover at the slow corner. A smaller one costs the amplifier's own margin at fast.
XCC V1 VZ cap_cmim w=26u l=26u $ Miller capacitor with nulling resistor
XRZ VZ V2 VSS rppd w=0.5u l=80u $ about 1/gm6, pushes the zero to the left half plane

* output follower
* 3 uA keeps its pole well above the amplifier crossover
XMNF VO_CTL V2 EA VSS sg13_hv_nmos w=6u l=1u
XMNS EA IB VSS VSS sg13_hv_nmos w=2u l=2u m=3

* upper clamp
* The diode stops V2 one follower Vgs above VS, so EA stops near VS. VS is a stiff
* I x R level like the ramp clamp, so the two clamps move together over corners.
* same density as the output follower
XMNC V2 V2 VS VSS sg13_hv_nmos w=4u l=1u
XMPG VG PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u $ VG = Vgs + 1 uA x RG
XRG VG VGD VSS rppd w=0.5u l=1660u $ sets the clamp just above the ramp clamp
XMNG VGD VGD VSS VSS sg13_hv_nmos w=4u l=1u
XMNR VO_CTL VG VS VSS sg13_hv_nmos w=12u l=1u $ VS follower takes up to 2 uA of clamp current out of its 3 uA
XMNRS VS IB VSS VSS sg13_hv_nmos w=2u l=2u m=3

* hold switch
* HOLD opens the network so that C1 and C2 keep their charge while 1X is forced.
XMPH HOLDB HOLD VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNH HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNSW EA HOLDB FB VSS sg13_hv_nmos w=1u l=0.45u $ EA stays below 0.8 V, so an NMOS switch is enough

* type-II network
* R2 = 2.5 Mohm, zero near 7.5 kHz with C1
XR21 FB R21 VSS rppd w=0.5u l=980u
XR22 R21 R22 VSS rppd w=0.5u l=980u
XR23 R22 R23 VSS rppd w=0.5u l=980u
XR24 R23 R24 VSS rppd w=0.5u l=980u
XR25 R24 NC1 VSS rppd w=0.5u l=980u
XC1 NC1 DIV cap_cmim w=75u l=75u $ C1 = 8.5 pF
* C2 is kept small because the slow ramp raises the PWM gain, and with it the loop crossover
* at 500 ohm. A smaller C2 costs phase margin in the amplifier's own loop.
XC2 FB DIV cap_cmim w=10u l=10u $ C2 = 0.15 pF, pole near 420 kHz
.ends
