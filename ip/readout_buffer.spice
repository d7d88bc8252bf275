* readout_buffer: rail-to-rail unity-gain buffer, off when EN is low
.subckt readout_buffer IN EN IB OUT VO_CTL VSS

* enable
XMPE ENB EN VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u $ minimum inverter
XMNE ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum inverter
XMNSW IB EN NB VSS sg13_hv_nmos w=2u l=0.45u $ 1 uA at a few mV drop
XMNOFF NB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum clamp
XMPOFF PB EN VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=0.4u $ minimum clamp
XMNXOFF X ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum clamp
XMNOUTOFF OUT ENB VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds READ_OUT low while off

* bias
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=2u $ 1 uA termination, long for mirror accuracy
XMNP PB NB VSS VSS sg13_hv_nmos w=2u l=2u m=2 $ 2 uA into the PMOS reference
XMPB PB PB VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u $ PMOS reference, 2 uA

* NMOS pair, split tails
* The input devices are kept small because every fF of gate charge that does not
* follow the input is taken from the control capacitor at a mux step.
XMN1 DN1 IN SN1 VSS sg13_hv_nmos w=0.5u l=0.6u $ small for little charge kick
XMN2 SRC OUT SN2 VSS sg13_hv_nmos w=0.5u l=0.6u $ twin of XMN1
XMNT1 SN1 NB VSS VSS sg13_hv_nmos w=2u l=2u m=2 $ 2 uA tail
XMNT2 SN2 NB VSS VSS sg13_hv_nmos w=2u l=2u m=2 $ 2 uA tail
XRDN SN1 SN2 VSS rppd w=0.5u l=70u $ degeneration, sets gm against the Miller capacitor

* PMOS pair, split tails
* Each input device sits in its own well tied to its source, so its gate-to-well
* charge follows the input and adds nothing to the kick.
XMP5 DP5 IN SP5 SP5 sg13_hv_pmos w=1.5u l=0.4u $ small for little charge kick
XMP6 SINK OUT SP6 SP6 sg13_hv_pmos w=1.5u l=0.4u $ twin of XMP5
XMPT5 SP5 PB VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u $ 2 uA tail
XMPT6 SP6 PB VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u $ 2 uA tail
XRDP SP5 SP6 VSS rppd w=0.5u l=70u $ degeneration, same as XRDN

* current summing
* No input device has its drain on X. Each pair works into diode loads near its far
* rail, so the NMOS pair stays saturated at IN = 1.2 V and the PMOS pair at 0.1 V,
* and X gets only mirror outputs.
XMP1D DN1 DN1 VO_CTL VO_CTL sg13_hv_pmos w=3u l=3u $ long for mirror accuracy
XMP1C SINK DN1 VO_CTL VO_CTL sg13_hv_pmos w=3u l=3u $ copy of XMP1D
XMN5D DP5 DP5 VSS VSS sg13_hv_nmos w=20u l=4u $ wide and long, low diode voltage and accurate copy
XMN5C SRC DP5 VSS VSS sg13_hv_nmos w=20u l=4u $ copy of XMN5D
XMPSD SRC SRC VO_CTL VO_CTL sg13_hv_pmos w=3u l=3u $ long for mirror accuracy
XMPSX X SRC VO_CTL VO_CTL sg13_hv_pmos w=3u l=3u $ copy of XMPSD
XMNKD SINK SINK VSS VSS sg13_hv_nmos w=12u l=2u $ wide, keeps SINK low for the PMOS pair
XMNKX X SINK VSS VSS sg13_hv_nmos w=12u l=2u $ copy of XMNKD

* output stage
XMPL OUT PB VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u m=13 $ 26 uA, outruns the first-stage slew into 10 pF
XMNO OUT X VSS VSS sg13_hv_nmos w=28u l=0.45u $ gm near 400 uS, load pole well above crossover
XCC X VZ cap_cmim w=31u l=31u $ 1.4 pF Miller capacitor, 65 deg or more at fast
XRZ VZ OUT VSS rppd w=0.5u l=20u $ about 10 kohm, zero above crossover
.ends
