* ramp: 1 uA into C_R with reset to VSS and a top clamp
.subckt ramp IB RAMP_RST RAMP VO_CTL VSS

* bias
* 1 uA termination, long L for mirror accuracy
XMNB IB IB VSS VSS sg13_hv_nmos w=2u l=2u
XMNP PB IB VSS VSS sg13_hv_nmos w=2u l=2u
XMPB PB PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u

* charging source
* 1 uA, long L so the slope holds up to the clamp
XMPS SRC PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u

* clamp reference, VCL = Vgs + 1 uA x RCL
XMPC VCL PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u
XRCL VCL VD VSS rppd w=0.5u l=1200u $ sets the clamp near 0.6 V
XMND VD VD VSS VSS sg13_hv_nmos w=4u l=1u $ same density as the follower below

* clamp follower
* Passes the full 1 uA while RAMP is below VCL less one Vgs, then starves the source.
XMNF SRC VCL RAMP VSS sg13_hv_nmos w=4u l=1u

* ramp capacitor
* 4.1 pF plus wiring, 0.5 V over the 15 cycles between resets
XCR RAMP VSS cap_cmim w=51u l=51u

* clamp hold-down
* 1/16 of IB. The follower would otherwise creep upward for tens of us when RAMP_RST is
* lost, so this sink pins the clamp where the follower passes 60 nA.
XMNK RAMP IB VSS VSS sg13_hv_nmos w=0.5u l=8u

* reset
* about 2 kohm, empties C_R well inside one carrier cycle
XMNR RAMP RAMP_RST VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends
