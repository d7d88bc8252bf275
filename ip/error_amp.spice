* error_amp: gated folded cascode, PMOS input, integrating on its own C_C
.subckt error_amp INP INN WIN AWAKE VC IB VO_CTL VSS

* sleep
* Only the tail and the folding sinks are switched off. The reference and the
* cascode bias lines keep their 2.5 uA, so the decoupled bias nodes hold their
* level through 0X and the amplifier wakes in well under 250 ns.
XAWP AWAKE_B AWAKE VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ minimum inverter
XAWN AWAKE_B AWAKE VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter
XSB SB VO_CTL VSS VSS sg13_hv_nmos w=4u l=0.45u $ always on, copies the sink switch drop
XSFL SFL AWAKE VSS VSS sg13_hv_nmos w=4u l=0.45u $ sink switch, under 1 mV at 3 uA
XSFR SFR AWAKE VSS VSS sg13_hv_nmos w=4u l=0.45u $ twin of XSFL
XST TAIL_TOP AWAKE_B VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ tail switch

* bias
XMB IB IB SB VSS sg13_hv_nmos w=4u l=12u $ 1 uA reference, same L as the folding sinks
XMBP VBP IB VSS VSS sg13_hv_nmos w=2u l=12u $ 0.5 uA into the PMOS reference
XMPB VBP VBP VO_CTL VO_CTL sg13_hv_pmos w=1u l=4u $ PMOS reference diode
XMBN VBNC VBP VO_CTL VO_CTL sg13_hv_pmos w=2u l=4u $ 1 uA into the NMOS cascode bias
XMCN VBNC VBNC VSS VSS sg13_hv_nmos w=0.5u l=18u $ VBNC near 1.35 V, so an empty C_C is pulled up into the output range through the cascode
XMBC VBPC IB VSS VSS sg13_hv_nmos w=4u l=12u $ 1 uA out of the PMOS cascode bias
XMCP VBPC VBPC VO_CTL VO_CTL sg13_hv_pmos w=1u l=8u $ VBPC near 0.4 V, 0.1 V of headroom for the top mirror
* The gated cascode gates take their charge from these bias nodes at every window
* edge, about 0.3 uA on average at 6.78 MHz. The nodes are decoupled and fed with
* 1 uA each, or they sag and the folding sinks fall into triode.
XCBN VBNC VSS cap_cmim w=16u l=16u $ 0.4 pF
XCBP VBPC VO_CTL cap_cmim w=16u l=16u $ 0.4 pF

* input pair
* The pair wells sit on VO_CTL. On the tail they added their well capacitance to
* a node that slews about 0.4 V at every on-sample, which starved the pair for
* most of the window.
XMT TAIL VBP TAIL_TOP VO_CTL sg13_hv_pmos w=4u l=4u $ 2 uA tail, a third below the sinks so the top mirror never turns off
XM1 FOLDL INP TAIL VO_CTL sg13_hv_pmos w=16u l=3u ng=2 $ 48 um2 for about 1.4 mV sigma
XM2 FOLDR INN TAIL VO_CTL sg13_hv_pmos w=16u l=3u ng=2 $ twin of XM1

* folding sinks
XMFL FOLDL IB SFL VSS sg13_hv_nmos w=12u l=12u $ 3 uA, 144 um2, long for matching
XMFR FOLDR IB SFR VSS sg13_hv_nmos w=12u l=12u $ twin of XMFL

* cascodes, 1.5 uA each at balance
XMNCL MIRROR VBNC FOLDL VSS sg13_hv_nmos w=2u l=2u $ small gate, long enough for 60 dB
XMNCR VC GNC FOLDR VSS sg13_hv_nmos w=2u l=2u $ twin of XMNCL
* The PMOS cascode wells sit on VO_CTL. On TOPR, the drain junction of XMPCR opened
* from VC into the well whenever a sleeping side let TOPR fall, and drained C_C.
XMPCL MIRROR VBPC TOPL VO_CTL sg13_hv_pmos w=2u l=1u $ small gate
XMPCR VC GPC TOPR VO_CTL sg13_hv_pmos w=2u l=1u $ twin of XMPCL
* top mirror
XMTL TOPL MIRROR VO_CTL VO_CTL sg13_hv_pmos w=4u l=3u $ small gate, settles within a few ns of the window opening
XMTR TOPR MIRROR VO_CTL VO_CTL sg13_hv_pmos w=4u l=3u $ twin of XMTL

* window gating
* Outside the window the output branch currents are steered to the rails instead of
* being cut off, so FOLDR and TOPR stay at their operating points and C_C sees no dead
* time or charge dump when the window opens.
* WIN comes slow over a long wire from the edge logic, so it drives only the local
* buffer. Each cascode gate is a plain inverter between its bias line and a rail. Two
* switches that overlap for an edge short the bias line to the rail and leave charge
* on C_C, which moved the drawn offsets by tens of mV.
* WINB, WINT and WIND switch in that order. When the window opens, each cascode must
* turn on before its dump copy turns off, or TOPR and FOLDR drift while both are off
* and C_C pays the drift back (2 to 3 mV a cycle in the drawn block). So the dump gates
* switch one stage after their cascode, and XWDN is weak so that GPCD rises only once
* GPC is down. At closing the dump copy takes up the drift, so the order does not matter.
XWI WINB WIN VSS VSS sg13_hv_nmos w=1u l=0.45u $ drives the GNC driver and XWTN/XWTP
XWIP WINB WIN VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ twice XWI for equal edges
XWTN WINT WINB VSS VSS sg13_hv_nmos w=1u l=0.45u $ same as XWI
XWTP WINT WINB VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ same as XWIP
XWDN WIND WINT VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ half of XWTN, so WIND falls only once GPC is down
XWDP WIND WINT VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ same as XWIP
XMNCD VO_CTL GNCD FOLDR VSS sg13_hv_nmos w=2u l=2u $ copy of XMNCR
XMPCD VSS GPCD TOPR VO_CTL sg13_hv_pmos w=2u l=1u $ copy of XMPCR
* cascode gate drivers
XSNPP VBNC WINB GNC VO_CTL sg13_hv_pmos w=1u l=0.4u $ passes VBNC in full
XSNN GNC WINB VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum switch
XSPP VBPC WINT GPC VSS sg13_hv_nmos w=0.5u l=0.45u $ passes VBPC in full
XSPN GPC WINT VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=0.4u $ minimum switch
XDNPP VBNC WINT GNCD VO_CTL sg13_hv_pmos w=1u l=0.4u $ copy of XSNPP
XDNN GNCD WINT VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ copy of XSNN
XDPP VBPC WIND GPCD VSS sg13_hv_nmos w=0.5u l=0.45u $ copy of XSPP
XDPN GPCD WIND VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=0.4u $ copy of XSPN

* control-voltage capacitor
XCC VC VSS cap_cmim w=25.8u l=25.8u $ 1 pF
.ends error_amp
