* 0X shunt latch and MS gate driver
.subckt zvs_driver AC1 AC2 P CLK1 FORCE_1X MIN_BURST WAKE VO_LOW STU GS EN AWAKE VO_CTL VSS

* both-low detector
* The AC nodes go above VO_CTL in 1X, which simply holds the series PMOS off.
XMPL1 bl_s AC1 VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ weak pull-up keeps the trip near the NMOS threshold
XMPL2 both_low AC2 bl_s VO_CTL sg13_hv_pmos w=2u l=0.4u $ weak pull-up keeps the trip near the NMOS threshold
XMNL1 both_low AC1 VSS VSS sg13_hv_nmos w=4u l=0.45u $ strong pull-down, low trip
XMNL2 both_low AC2 VSS VSS sg13_hv_nmos w=4u l=0.45u $ strong pull-down, low trip

* control inverters
XMPF force_b FORCE_1X VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMNF force_b FORCE_1X VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMPP p_b P VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMNP p_b P VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMPC clk_b CLK1 VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMNC clk_b CLK1 VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum

* set allowed, NOR3 of FORCE_1X, MIN_BURST and VO_LOW
* MIN_BURST and VO_LOW only block the set, so a latch that is already set (a skipped period) stays set.
XMPM1 free_s1 FORCE_1X VO_CTL VO_CTL sg13_hv_pmos w=6u l=0.4u $ 3-stack
XMPM2 free_s2 MIN_BURST free_s1 VO_CTL sg13_hv_pmos w=6u l=0.4u $ 3-stack
XMPM3 free VO_LOW free_s2 VO_CTL sg13_hv_pmos w=6u l=0.4u $ 3-stack
XMNM1 free FORCE_1X VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMNM2 free MIN_BURST VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMNM3 free VO_LOW VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum

* set term, NAND4 of P, both_low, STU and free
XMPS1 set_b P VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMPS2 set_b both_low VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMPS3 set_b STU VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMPS4 set_b free VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMNS1 set_b P ns1 VSS sg13_hv_nmos w=4u l=0.45u $ 4-stack, 1 um equivalent
XMNS2 ns1 both_low ns2 VSS sg13_hv_nmos w=4u l=0.45u $ 4-stack, 1 um equivalent
XMNS3 ns2 STU ns3 VSS sg13_hv_nmos w=4u l=0.45u $ 4-stack, 1 um equivalent
XMNS4 ns3 free VSS VSS sg13_hv_nmos w=4u l=0.45u $ 4-stack, 1 um equivalent
XMPSI set set_b VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMNSI set set_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum

* CLK1 held at the fall of P
* The latch is transparent while P is high, so it always holds the CLK1 level that P fell on.
XMNT held P CLK1 VSS sg13_hv_nmos w=1u l=0.45u $ minimum pass gate
XMPT held p_b CLK1 VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum pass gate
XMPH held_b held VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMNH held_b held VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMPK1 kp held_b VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ keeper, off while transparent
XMPK2 held P kp VO_CTL sg13_hv_pmos w=1u l=0.4u $ keeper, off while transparent
XMNK2 held p_b kn VSS sg13_hv_nmos w=0.5u l=0.45u $ keeper, off while transparent
XMNK1 kn held_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ keeper, off while transparent

* CLK1 edge since the fall of P, AOI22 as XOR
XMPX1 xa CLK1 VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ 2-stack
XMPX2 xa held VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ 2-stack
XMPX3 moved clk_b xa VO_CTL sg13_hv_pmos w=4u l=0.4u $ 2-stack
XMPX4 moved held_b xa VO_CTL sg13_hv_pmos w=4u l=0.4u $ 2-stack
XMNX1 moved CLK1 xb VSS sg13_hv_nmos w=2u l=0.45u $ 2-stack
XMNX2 xb held VSS VSS sg13_hv_nmos w=2u l=0.45u $ 2-stack
XMNX3 moved clk_b xc VSS sg13_hv_nmos w=2u l=0.45u $ 2-stack
XMNX4 xc held_b VSS VSS sg13_hv_nmos w=2u l=0.45u $ 2-stack

* release term, NAND2 of the edge and not P
XMPR1 release_b moved VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMPR2 release_b p_b VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMNR1 release_b moved nr1 VSS sg13_hv_nmos w=2u l=0.45u $ 2-stack
XMNR2 nr1 p_b VSS VSS sg13_hv_nmos w=2u l=0.45u $ 2-stack

* reset term, NAND3 of release_b, not FORCE_1X and STU
XMPQ1 reset release_b VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMPQ2 reset force_b VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMPQ3 reset STU VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMNQ1 reset release_b nq1 VSS sg13_hv_nmos w=3u l=0.45u $ 3-stack
XMNQ2 nq1 force_b nq2 VSS sg13_hv_nmos w=3u l=0.45u $ 3-stack
XMNQ3 nq2 STU VSS VSS sg13_hv_nmos w=3u l=0.45u $ 3-stack

* SR latch, NOR pair
XMPA1 qa reset VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ 2-stack
XMPA2 q q_b qa VO_CTL sg13_hv_pmos w=4u l=0.4u $ 2-stack
XMNA1 q reset VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMNA2 q q_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMPB1 qb_s set VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ 2-stack
XMPB2 q_b q qb_s VO_CTL sg13_hv_pmos w=4u l=0.4u $ 2-stack
XMNB1 q_b set VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMNB2 q_b q VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum

* GS buffer
XMPG1 g1 q VO_CTL VO_CTL sg13_hv_pmos w=8u l=0.4u $ about 4x per stage
XMNG1 g1 q VSS VSS sg13_hv_nmos w=3u l=0.45u $ about 4x per stage
XMPG2 g2 g1 VO_CTL VO_CTL sg13_hv_pmos w=30u l=0.4u $ about 4x per stage
XMNG2 g2 g1 VSS VSS sg13_hv_nmos w=10u l=0.45u $ about 4x per stage
XMPG3 g3 g2 VO_CTL VO_CTL sg13_hv_pmos w=120u l=0.4u ng=12 $ about 4x per stage
XMNG3 g3 g2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 $ about 4x per stage
XMPG4 GS g3 VO_CTL VO_CTL sg13_hv_pmos w=500u l=0.4u ng=50 $ GS rise near 2.5 ns into 45 pF
XMNG4 GS g3 VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20 $ GS fall near 2 ns into 45 pF

* EN, STU and not q and GS already low
XMPE0 gs_low GS VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ weak pull-up, so gs_low waits for GS well below the MS threshold
XMNE0 gs_low GS VSS VSS sg13_hv_nmos w=4u l=0.45u $ strong pull-down
XMPE1 en_b STU VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMPE2 en_b q_b VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMPE3 en_b gs_low VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMNE1 en_b STU ne1 VSS sg13_hv_nmos w=3u l=0.45u $ 3-stack
XMNE2 ne1 q_b ne2 VSS sg13_hv_nmos w=3u l=0.45u $ 3-stack
XMNE3 ne2 gs_low VSS VSS sg13_hv_nmos w=3u l=0.45u $ 3-stack
XMPEO EN en_b VO_CTL VO_CTL sg13_hv_pmos w=8u l=0.4u $ drives both comparators and the edge logic
XMNEO EN en_b VSS VSS sg13_hv_nmos w=4u l=0.45u $ drives both comparators and the edge logic

* AWAKE, NAND2 of GS and not WAKE
* High through every 1X stretch and from WAKE, two cycles ahead of each ramp reset, until GS sets.
XMPW wake_b WAKE VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u $ minimum
XMNW wake_b WAKE VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum
XMPA3 AWAKE GS VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ drives both half sides
XMPA4 AWAKE wake_b VO_CTL VO_CTL sg13_hv_pmos w=4u l=0.4u $ drives both half sides
XMNA3 AWAKE GS na3 VSS sg13_hv_nmos w=4u l=0.45u $ 2-stack
XMNA4 na3 wake_b VSS VSS sg13_hv_nmos w=4u l=0.45u $ 2-stack

.ends zvs_driver
