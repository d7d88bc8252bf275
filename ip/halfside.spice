* halfside: one comparator with its delay-compensation loops
.subckt halfside AC VO GP EN AWAKE FREEZE OUT VC_ON VC_OFF IB VO_CTL VSS

* bias split, 1 uA to each sub-block
* The split, every block's own reference diode and the followers stay biased while
* AWAKE is low. Only the branch currents behind them are switched, so no large
* mirror gate has to be recharged from 1 uA when the side wakes.
XMB IB IB VSS VSS sg13_hv_nmos w=2u l=8u $ unit, long for mirror accuracy
XMBM PBIAS IB VSS VSS sg13_hv_nmos w=2u l=8u $ 1 uA into the PMOS diode
XMPD PBIAS PBIAS VO_CTL VO_CTL sg13_hv_pmos w=4u l=8u $ unit, long for mirror accuracy
XMLS IB_LS PBIAS VO_CTL VO_CTL sg13_hv_pmos w=4u l=8u $ one unit, 1 uA
XMEN IB_EAON PBIAS VO_CTL VO_CTL sg13_hv_pmos w=4u l=8u $ one unit, 1 uA
XMEF IB_EAOFF PBIAS VO_CTL VO_CTL sg13_hv_pmos w=4u l=8u $ one unit, 1 uA
XMCP IB_CMP PBIAS VO_CTL VO_CTL sg13_hv_pmos w=4u l=8u $ one unit, 1 uA
XMFB IB_FOL PBIAS VO_CTL VO_CTL sg13_hv_pmos w=4u l=8u $ one unit, 1 uA

* shared shifter diode and follower diode
XMLD IB_LS IB_LS VSS VSS sg13_hv_nmos w=2u l=8u $ one diode for both shifters, so its error is common
XMFD IB_FOL IB_FOL VSS VSS sg13_hv_nmos w=2u l=8u $ unit of the followers' tails

* matched level shifters
XLSA AC AC_LS IB_LS AWAKE VO_CTL VSS level_shift
XLSV VO VO_LS IB_LS AWAKE VO_CTL VSS level_shift

* samplers
XSON AC_LS VO_LS CLK_ON AC_ON VO_ON VO_CTL VSS sampler
XSOFF AC_LS VO_LS CLK_OFF AC_OFF VO_OFF VO_CTL VSS sampler

* error amplifiers
* A late turn-on leaves AC above VO at the on-sample, so VC_ON rises. A late
* turn-off leaves AC below VO at the off-sample, so VC_OFF rises.
XEON AC_ON VO_ON WIN_ON AWAKE VC_ON IB_EAON VO_CTL VSS error_amp
XEOFF VO_OFF AC_OFF WIN_OFF AWAKE VC_OFF IB_EAOFF VO_CTL VSS error_amp

* control-voltage followers
XFON VC_ON VG_ON IB_FOL VO_CTL VSS vc_follower
XFOFF VC_OFF VG_OFF IB_FOL VO_CTL VSS vc_follower

* comparator and timing
XCMP AC VO VG_ON VG_OFF S_ON S_OFF EN AWAKE IB_CMP OUT VO_CTL VSS comparator
XEL GP EN CLK_ON CLK_OFF WIN_ON WIN_OFF S_ON S_OFF FREEZE VO_CTL VSS edge_logic
.ends halfside
