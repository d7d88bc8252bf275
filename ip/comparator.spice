* comparator: push-pull common-gate comparator with PMOS-resistor offsets
.subckt comparator AC VO VC_ON VC_OFF S_ON S_OFF EN AWAKE IB OUT VO_CTL VSS

* sleep
XAWP AWAKE_B AWAKE VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ minimum inverter
XAWN AWAKE_B AWAKE VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter
XSW5 SINK_L AWAKE VSS VSS sg13_hv_nmos w=4u l=0.45u $ branch switch, a few mV at 6 uA
XSW6 SINK_R AWAKE VSS VSS sg13_hv_nmos w=4u l=0.45u $ twin of XSW5
XXOFF X AWAKE_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ defines X while the pairs are off

* bias
XMB IB IB VSS VSS sg13_hv_nmos w=2u l=2u $ unit, long for mirror accuracy
XMS1 GL IB SINK_L VSS sg13_hv_nmos w=2u l=2u m=6 $ 6 uA a branch, delay against current
XMS3 GR IB SINK_R VSS sg13_hv_nmos w=2u l=2u m=6 $ 6 uA a branch, delay against current

* pull-up pair, reference diode on the VO side
XMP1 GL GL S1 VO_CTL sg13_hv_pmos w=4u l=0.4u $ short for speed, the loops take its offset
XMP2 X GL S2 VO_CTL sg13_hv_pmos w=4u l=0.4u $ twin of XMP1

* pull-down pair, reference diode on the AC side
XMP3 GR GR S3 VO_CTL sg13_hv_pmos w=4u l=0.4u $ twin of XMP1
XMP4 Y GR S4 VO_CTL sg13_hv_pmos w=4u l=0.4u $ twin of XMP1
XMN4 Y Y VSS VSS sg13_hv_nmos w=2u l=0.45u $ short for speed
XMN5 X Y VSS VSS sg13_hv_nmos w=2u l=0.45u $ 1:1 pull-down
* While AC is low GR would fall to ground and MP4 would draw hundreds of uA, so GR
* is held about one threshold below VO_CTL.
XMCL VO_CTL VO_CTL GR VSS sg13_hv_nmos w=2u l=0.45u $ keeps the low-AC current near 12 uA

* on-offset network, VO side of each pair
* VC_ON and VC_OFF come from the half side's followers, never from the control
* capacitors, because these gates take channel charge from VO and AC at every edge.
XRB1 S1 VSS VO VO_CTL sg13_hv_pmos w=0.5u l=5u $ weak bound, the pair's headroom caps the on-offset first
XRB4 S4 VSS VO VO_CTL sg13_hv_pmos w=0.5u l=5u $ twin of XRB1
XRF1 S1 VC_ON VO VO_CTL sg13_hv_pmos w=2u l=0.8u $ fine, weak so the law spans most of VC_ON
XRF4 S4 VC_ON VO VO_CTL sg13_hv_pmos w=2u l=0.8u $ twin of XRF1
XRC1 S1 VC_OFF VO VO_CTL sg13_hv_pmos w=1.1u l=2u $ coarse, ratio 54 to 91 to the off device at every corner
XRC4 S4 VC_OFF VO VO_CTL sg13_hv_pmos w=1.1u l=2u $ twin of XRC1
XSW1 S1 S_ON VO VO_CTL sg13_hv_pmos w=20u l=0.4u $ shorts the network, 2 mV left at 6 uA
XSW4 S4 S_ON VO VO_CTL sg13_hv_pmos w=20u l=0.4u $ twin of XSW1

* off-offset network, AC side of each pair
XRB2 AC S2 VSS rppd w=1u l=39u $ 10 kohm, bounds the off-offset at 60 mV
XRB3 AC S3 VSS rppd w=1u l=39u $ twin of XRB2
XRO2 S2 VC_OFF AC VO_CTL sg13_hv_pmos w=18u l=1u $ about 4 mV at VC_OFF = 0, 1 um keeps the threshold near the coarse one
XRO3 S3 VC_OFF AC VO_CTL sg13_hv_pmos w=18u l=1u $ twin of XRO2
XSW2 S2 S_OFF AC VO_CTL sg13_hv_pmos w=20u l=0.4u $ shorts the network, 2 mV left at 6 uA
XSW3 S3 S_OFF AC VO_CTL sg13_hv_pmos w=20u l=0.4u $ twin of XSW2

* re-arm
* After a turn-off the gate's kick, or the body diode after an early release, can
* lift AC above VO again. ARM is cleared once MP conducts and set again only when
* AC falls through ACL's threshold, well below VO, so MP turns on at most once a
* half cycle. Between those events ARM holds on its gate charge, for up to a half
* cycle in 1X. It has no keeper, so no regenerative loop is added to the edges.
XALP ACL AC VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ trips at 0.75 V at every corner, well below VO
XALN ACL AC VSS VSS sg13_hv_nmos w=2u l=0.45u $ trips at 0.75 V at every corner, well below VO
XAMP ACH ACL VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ minimum inverter
XAMN ACH ACL VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter
XSET ARM ACH VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ sets ARM within a few ns of AC falling
XCLR1 ARM OUT ARM_MID VSS sg13_hv_nmos w=1u l=0.45u $ clears ARM once GP has followed OUT
XCLR2 ARM_MID S_OFF VSS VSS sg13_hv_nmos w=1u l=0.45u $ clears ARM once GP has followed OUT

* output logic, OUT = X and EN and (ARM or S_OFF)
* S_OFF, high while MP conducts, keeps OUT following X after ARM is cleared.
XI1P XB X VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ small load on X
XI1N XB X VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ small load on X
XI2P XS XB VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ taper 3.5
XI2N XS XB VSS VSS sg13_hv_nmos w=2u l=0.45u $ taper 3.5
XNAP NX XS VO_CTL VO_CTL sg13_hv_pmos w=6u l=0.4u $ taper 3
XNBP NX EN VO_CTL VO_CTL sg13_hv_pmos w=6u l=0.4u $ taper 3
XNCP NX ARM NX_STACK VO_CTL sg13_hv_pmos w=2u l=0.4u $ pulls up only while neither ARM nor S_OFF
XNDP NX_STACK S_OFF VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ pulls up only while neither ARM nor S_OFF
XNAN NX XS MID VSS sg13_hv_nmos w=9u l=0.45u $ three in series at 9 um pull NX down as fast as a 6 um pair
XNBN MID EN MID2 VSS sg13_hv_nmos w=9u l=0.45u $ three in series at 9 um pull NX down as fast as a 6 um pair
XNCN MID2 ARM VSS VSS sg13_hv_nmos w=9u l=0.45u $ three in series at 9 um pull NX down as fast as a 6 um pair
XNDN MID2 S_OFF VSS VSS sg13_hv_nmos w=9u l=0.45u $ holds OUT through conduction
XI3P OUT NX VO_CTL VO_CTL sg13_hv_pmos w=24u l=0.4u $ drives the 0.1 pF gate driver input
XI3N OUT NX VSS VSS sg13_hv_nmos w=12u l=0.45u $ drives the 0.1 pF gate driver input
.ends comparator
