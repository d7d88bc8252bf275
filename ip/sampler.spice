* sampler: a matched pair of NMOS track switches onto cap_cmim hold capacitors
.subckt sampler A B CLK A_S B_S VO_CTL VSS

* switches, high CLK tracks
XSA A CLK A_S VSS sg13_hv_nmos w=16u l=0.45u ng=2 $ about 500 ohm at 0.5 V, R_on C near 0.1 ns
XSB B CLK B_S VSS sg13_hv_nmos w=16u l=0.45u ng=2 $ twin of XSA

* hold capacitors
XCA A_S VSS cap_cmim w=11.5u l=11.5u $ 0.2 pF
XCB B_S VSS cap_cmim w=11.5u l=11.5u $ 0.2 pF
.ends sampler
