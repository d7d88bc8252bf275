* MP gate driver
.subckt gate_driver IN STU GP VO_DRV VSS

* enable
XMPS stu_b STU VO_DRV VO_DRV sg13_hv_pmos w=2u l=0.4u $ minimum, off the signal path
XMNS stu_b STU VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum, off the signal path

* input inverter
XMPA in_b IN VO_DRV VO_DRV sg13_hv_pmos w=60u l=0.4u $ 0.9 pF of predriver gates, 5x taper
XMNA in_b IN VSS VSS sg13_hv_nmos w=16u l=0.45u $ 0.9 pF of predriver gates, 5x taper

* split predrivers
* Each output device gets its own NOR2 predriver, skewed so that it turns off faster than the other one turns on.
* The STU device sits at the rail end of each PMOS stack and is made wider, to keep the IN input small.
XMPSP gate_p_s stu_b VO_DRV VO_DRV sg13_hv_pmos w=480u l=0.4u ng=48 $ fast turn-off of the output PMOS
XMPIP gate_p in_b gate_p_s VO_DRV sg13_hv_pmos w=240u l=0.4u ng=24 $ fast turn-off of the output PMOS
XMNIP gate_p in_b VSS VSS sg13_hv_nmos w=30u l=0.45u $ slower turn-on of the output PMOS
XMNSP gate_p stu_b VSS VSS sg13_hv_nmos w=30u l=0.45u $ holds the output PMOS on while STU is low
XMPSN gate_n_s stu_b VO_DRV VO_DRV sg13_hv_pmos w=180u l=0.4u ng=18 $ slower turn-on of the output NMOS
XMPIN gate_n in_b gate_n_s VO_DRV sg13_hv_pmos w=90u l=0.4u ng=9 $ slower turn-on of the output NMOS
XMNIN gate_n in_b VSS VSS sg13_hv_nmos w=40u l=0.45u $ fast turn-off of the output NMOS
XMNSN gate_n stu_b VSS VSS sg13_hv_nmos w=20u l=0.45u $ holds the output NMOS off while STU is low

* output stage
XMPO GP gate_p VO_DRV VO_DRV sg13_hv_pmos w=1000u l=0.4u ng=100 $ GP rise under 1.5 ns into 25 pF at slow
XMNO GP gate_n VSS VSS sg13_hv_nmos w=300u l=0.45u ng=30 $ GP fall under 1.5 ns into 25 pF at slow

.ends gate_driver
