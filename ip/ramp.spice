* ramp: 1 uA into C_R, reset to a stiff pedestal, with a top clamp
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
XRCL VCL VD VSS rppd w=0.5u l=1480u $ sets the clamp near 0.7 V, above the pedestal plus a full period at fast
XMND VD VD VSS VSS sg13_hv_nmos w=4u l=1u $ same density as the follower below

* clamp follower
* Passes the full 1 uA while RAMP is below VCL less one Vgs, then starves the source.
XMNF SRC VCL RAMP VSS sg13_hv_nmos w=4u l=1u

* ramp capacitor
* 4.1 pF plus wiring, 0.54 V over the 15 cycles between resets
XCR RAMP VSS cap_cmim w=51u l=51u

* clamp hold-down
* 1/16 of IB. The follower would otherwise creep upward for tens of us when RAMP_RST is
* lost, so this sink pins the clamp where the follower passes 60 nA.
XMNK RAMP IB VSS VSS sg13_hv_nmos w=0.5u l=8u

* pedestal reference, VPG = Vgs + 1 uA x RPED
XMPG VPG PB VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u
XRPED VPG VPD VSS rppd w=0.5u l=156u $ 80 mV at 1 uA
XMNG VPD VPD VSS VSS sg13_hv_nmos w=4u l=1u $ same density as the pedestal follower

* pedestal follower
* Only sources current, so the reset also opens a sink. The sink is sized so that the follower
* carries about 16 uA at the pedestal, the density of its reference, and C_R empties within
* half a carrier cycle.
XMNPF VO_CTL VPG PED VSS sg13_hv_nmos w=64u l=1u ng=4 $ 16 times the reference at 16 uA
XRSINK PED SINK VSS rppd w=2u l=39u $ 5 kohm, 16 uA at the pedestal
XMNSK SINK RAMP_RST VSS VSS sg13_hv_nmos w=4u l=0.45u $ sink switch, small against 5 kohm
* Between resets the follower would carry no current and PED would float, which also left the
* operating point without a solution. A 1/16 IB sink keeps it biased a little above the pedestal.
XMNPK PED IB VSS VSS sg13_hv_nmos w=0.5u l=8u

* reset
* about 2 kohm, pulls C_R onto the pedestal well inside one carrier cycle
XMNR RAMP RAMP_RST PED VSS sg13_hv_nmos w=2u l=0.45u
.ends
