* level_shift: PMOS diode drop plus NMOS follower, about 1.2 V down
.subckt level_shift IN OUT BIAS AWAKE VO_CTL VSS

* sinks from the half side's shared diode
* Both shifters of a side take their gate from one diode, so its error is common
* to AC and VO and only the sinks themselves mismatch.
XMDS DROP_SINK BIAS VSS VSS sg13_hv_nmos w=2u l=8u m=5 $ 5 uA through the diode drop, 80 um2
XMFS OUT_SINK BIAS VSS VSS sg13_hv_nmos w=2u l=8u m=20 $ 20 uA follower sink, 320 um2

* sleep switches
XSWD DROP AWAKE DROP_SINK VSS sg13_hv_nmos w=2u l=0.45u $ a few mV at 5 uA
XSWF OUT AWAKE OUT_SINK VSS sg13_hv_nmos w=8u l=0.45u $ a few mV at 20 uA

* signal path
* The PMOS bulk sits on its own source (AC for one shifter, VO for the other), so the
* drop has no body effect and its drain-to-well capacitance feeds forward.
XMP DROP DROP IN IN sg13_hv_pmos w=60u l=0.4u ng=4 $ wide, weak inversion, lowest drop
XMN VO_CTL DROP OUT VSS sg13_hv_nmos w=60u l=0.45u ng=4 $ weak inversion, 1/gm near 1.8 kohm
.ends level_shift
