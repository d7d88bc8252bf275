* readout_buffer: rail-to-rail unity-gain buffer, off when EN is low
.subckt readout_buffer IN EN IB OUT VO_CTL VSS

* enable
XMPE ENB EN VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.4u
XMNE ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNSW IB EN NB VSS sg13_hv_nmos w=2u l=0.45u $ IB is let in only while EN is high
XMNOFF NB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPOFF PB EN VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=0.4u
XMNXOFF X ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNOUTOFF OUT ENB VSS VSS sg13_hv_nmos w=1u l=0.45u

* bias
* 1 uA termination, long L for mirror accuracy
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=2u
XMNP PB NB VSS VSS sg13_hv_nmos w=2u l=2u m=2 $ 2 uA into the PMOS diode
XMPB PB PB VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u

* NMOS pair with split tails, 2 uA a side
* W/L 1 on purpose. The higher Vgs keeps the sources low enough that the pair stays
* saturated with its drain at X near 0.6 V when IN is at 1.2 V.
XMN1 X IN SN1 VSS sg13_hv_nmos w=1u l=1u
XMN2 DN2 OUT SN2 VSS sg13_hv_nmos w=1u l=1u
XMNT1 SN1 NB VSS VSS sg13_hv_nmos w=2u l=2u m=2
XMNT2 SN2 NB VSS VSS sg13_hv_nmos w=2u l=2u m=2
XRDN SN1 SN2 VSS rppd w=0.5u l=130u $ degeneration, gm of the pair down to about 20 uS without any DC drop
XMP3 DN2 DN2 VO_CTL VO_CTL sg13_hv_pmos w=3u l=4u $ PMOS mirror load, long L because its two sides sit at different Vds
XMP4 X DN2 VO_CTL VO_CTL sg13_hv_pmos w=3u l=4u

* PMOS pair with split tails, 2 uA a side
* weak inversion, so it works up to about 0.9 V at the slow corner
XMP5 X IN SP5 VO_CTL sg13_hv_pmos w=10u l=0.5u
XMP6 DP6 OUT SP6 VO_CTL sg13_hv_pmos w=10u l=0.5u
XMPT5 SP5 PB VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u
XMPT6 SP6 PB VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u
XRDP SP5 SP6 VSS rppd w=0.5u l=130u
XMN7 DP6 DP6 VSS VSS sg13_hv_nmos w=5u l=2u $ NMOS mirror load, sized so DP6 sits near X
XMN8 X DP6 VSS VSS sg13_hv_nmos w=5u l=2u

* output stage
* 18 uA source, 1.8 V/us into 10 pF
XMPL OUT PB VO_CTL VO_CTL sg13_hv_pmos w=4u l=2u m=9
XMNO OUT X VSS VSS sg13_hv_nmos w=20u l=0.45u $ wide for gm near 300 uS, which puts the load pole near 5 MHz
XCC X VZ cap_cmim w=38u l=38u $ Miller capacitor and nulling resistor
XRZ VZ OUT VSS rppd w=0.5u l=12u
.ends
