* tiarect bridge and 0X shunt
.subckt power_stage AC1 AC2 VO GP1 GP2 GS VSS

* power wiring
* Plain resistors stand in for the metal of the wide power rails, an estimate until the stage is drawn.
RW1 AC1 ac1_int 10m
RW2 AC2 ac2_int 10m
RWO VO vo_int 20m
RWS VSS vss_int 20m
XCP1 ac1_int VSS cparasitic c=2p
XCP2 ac2_int VSS cparasitic c=2p
XCPO vo_int VSS cparasitic c=2p

* cross-coupled NMOS
XMN1 ac1_int ac2_int vss_int VSS sg13_hv_nmos w=10000u l=0.45u ng=1000 $ 0.24 ohm at 1.75 V, slow
XMN2 ac2_int ac1_int vss_int VSS sg13_hv_nmos w=10000u l=0.45u ng=1000 $ 0.24 ohm at 1.75 V, slow

* PMOS diodes
XMP1 ac1_int GP1 vo_int vo_int sg13_hv_pmos w=17000u l=0.40u ng=1700 $ 0.54 ohm at slow, gate near 23 pF
XMP2 ac2_int GP2 vo_int vo_int sg13_hv_pmos w=17000u l=0.40u ng=1700 $ 0.54 ohm at slow, gate near 23 pF

* 0X shunt
XMS ac1_int GS ac2_int VSS sg13_hv_nmos w=28000u l=0.45u ng=2800 $ 0.085 ohm at slow, with wiring near 0.1 ohm

.ends power_stage
