* level_up: DVDD logic to VO_CTL logic, low while DVDD is absent
.subckt level_up IN OUT DVDD VO_CTL VSS

* input inverter on DVDD
* wide PMOS because it sees only 1.08 V at the slow corner
XMPI INB IN DVDD DVDD sg13_hv_pmos w=4u l=0.4u
XMNI INB IN VSS VSS sg13_hv_nmos w=2u l=0.45u $ minimum length, 1.08 V of drive is enough

* cross-coupled stage
* pull-downs wide to win against the latch with 1.08 V on their gates
XMNA NA IN VSS VSS sg13_hv_nmos w=6u l=0.45u
XMNB NB INB VSS VSS sg13_hv_nmos w=6u l=0.45u
XMPA NA NB VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.5u $ weak latch PMOS, long L
XMPB NB NA VO_CTL VO_CTL sg13_hv_pmos w=1u l=0.5u

* DVDD-absent pull-up
* Holds NA high, and so OUT low, when DVDD is missing. Both pull-downs are off then and
* the latch alone would keep whatever state it had.
XMPW NA DVDD VO_CTL VO_CTL sg13_hv_pmos w=0.5u l=10u

* output inverter
* 3:1 PMOS to NMOS for equal edges into a few gates
XMPO OUT NA VO_CTL VO_CTL sg13_hv_pmos w=3u l=0.4u
XMNO OUT NA VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
