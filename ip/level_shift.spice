* level_shift: PMOS diode drop plus NMOS follower, about 1.2 V down
.subckt level_shift IN OUT IB VO_CTL VSS

* bias from the 1 uA input
XMB IB IB VSS VSS sg13_hv_nmos w=2u l=2u $ unit, short so the mirror node stays fast
XMDS DROP IB VSS VSS sg13_hv_nmos w=2u l=2u m=5 $ 5 uA through the diode drop
XMFS OUT IB VSS VSS sg13_hv_nmos w=2u l=2u m=20 $ 20 uA follower sink, 0.15 V headroom

* signal path
* The PMOS bulk sits on its own source (AC for one shifter, VO for the other), so the
* drop has no body effect and its drain-to-well capacitance feeds forward.
XMP DROP DROP IN IN sg13_hv_pmos w=60u l=0.4u ng=4 $ wide, weak inversion, lowest drop
XMN VO_CTL DROP OUT VSS sg13_hv_nmos w=60u l=0.45u ng=4 $ weak inversion, 1/gm near 1.8 kohm
.ends level_shift
