* halfside: one comparator with its delay-compensation loops
.subckt halfside AC VO GP EN FREEZE OUT VC_ON VC_OFF IB VO_CTL VSS

* local bias split, 1 uA to each sub-block
XMB IB IB VSS VSS sg13_hv_nmos w=2u l=2u $ unit, long for mirror accuracy
XMBM PBIAS IB VSS VSS sg13_hv_nmos w=2u l=2u $ 1 uA into the PMOS diode
XMPD PBIAS PBIAS VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u $ unit, long for mirror accuracy
XMLA IB_LSA PBIAS VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u $ one unit, 1 uA
XMLV IB_LSV PBIAS VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u $ one unit, 1 uA
XMEN IB_EAON PBIAS VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u $ one unit, 1 uA
XMEF IB_EAOFF PBIAS VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u $ one unit, 1 uA
XMCP IB_CMP PBIAS VO_CTL VO_CTL sg13_hv_pmos w=2u l=2u $ one unit, 1 uA

* matched level shifters
XLSA AC AC_LS IB_LSA VO_CTL VSS level_shift
XLSV VO VO_LS IB_LSV VO_CTL VSS level_shift

* samplers
XSON AC_LS VO_LS CLK_ON AC_ON VO_ON VO_CTL VSS sampler
XSOFF AC_LS VO_LS CLK_OFF AC_OFF VO_OFF VO_CTL VSS sampler
* Kick on the off-sample. In lock the off-loop nulls AC minus VO at the sample,
* which is taken after MP is off and AC has already started to fall, so turn-off
* would settle early. The window edge lifts AC_OFF by a few mV just after the
* hold, which moves the null back to a turn-off on time. The samplers track in a
* DC test, so this does not show there as an offset.
XCK WIN_OFF AC_OFF cap_cmim w=1.6u l=1.6u $ 3.8 fF, about 16 mV on the hold node

* error amplifiers
* A late turn-on leaves AC above VO at the on-sample, so VC_ON rises. A late
* turn-off leaves AC below VO at the off-sample, so VC_OFF rises.
XEON AC_ON VO_ON WIN_ON VC_ON IB_EAON VO_CTL VSS error_amp
XEOFF VO_OFF AC_OFF WIN_OFF VC_OFF IB_EAOFF VO_CTL VSS error_amp

* comparator and timing
XCMP AC VO VC_ON VC_OFF S_ON S_OFF EN IB_CMP OUT VO_CTL VSS comparator
XEL GP EN CLK_ON CLK_OFF WIN_ON WIN_OFF S_ON S_OFF FREEZE VO_CTL VSS edge_logic
.ends halfside
