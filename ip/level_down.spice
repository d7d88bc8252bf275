* level_down: VO_CTL logic to DVDD logic
.subckt level_down IN OUT DVDD VO_CTL VSS

* two inverters on DVDD
* The first gate takes the full VO_CTL swing. Its PMOS is cut off hard when IN is high because
* the gate sits above DVDD, so no input stage on VO_CTL is needed.
* sized for sub-ns edges at 1.08 V
XMP1 MID IN DVDD DVDD sg13_hv_pmos w=3u l=0.4u
XMN1 MID IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP2 OUT MID DVDD DVDD sg13_hv_pmos w=4u l=0.4u $ drives the mode controller input and its wire
XMN2 OUT MID VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends
