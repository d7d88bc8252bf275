* level_up and level_down delays, and level_up with DVDD absent
.include ../ip/level_up.spice
.include ../ip/level_down.spice

VSUP VO_CTL 0 {vdd}
VDVDD DVDD 0 {vdd_d}

* DVDD-level pulse through 100 ohm into level_up
VUP UPSRC 0 PULSE(0 {vdd_d} 10n 0.5n 0.5n 40n 100n)
RUP UPSRC UPIN 100
XUP UPIN UPOUT DVDD VO_CTL 0 level_up
* next stage, a VO_CTL inverter and wire
XMPL UPLOAD UPOUT VO_CTL VO_CTL sg13_hv_pmos w=2u l=0.4u
XMNL UPLOAD UPOUT 0 0 sg13_hv_nmos w=1u l=0.45u
CUP UPOUT 0 20f

* VO_CTL-level pulse into level_down
VDN DNSRC 0 PULSE(0 {vdd} 10n 0.5n 0.5n 40n 100n)
RDN DNSRC DNIN 100
XDN DNIN DNOUT DVDD VO_CTL 0 level_down
CDN DNOUT 0 20f

* level_up with DVDD at 0 and its input low, started in the wrong state
RNODVDD NODVDD 0 1k
XUP0 0 UPOUT0 NODVDD VO_CTL 0 level_up
CUP0 UPOUT0 0 20f
.ic v(UPOUT0)={vdd} v(xup0.na)=0 v(xup0.nb)={vdd}

.tran 5p 200n
.control
run
let vmid_up = v(VO_CTL)[0]/2
let vmid_dn = v(DVDD)[0]/2
meas tran t_up_in_r when v(UPIN)=$&vmid_dn rise=1
meas tran t_up_out_r when v(UPOUT)=$&vmid_up rise=1
meas tran t_up_in_f when v(UPIN)=$&vmid_dn fall=1
meas tran t_up_out_f when v(UPOUT)=$&vmid_up fall=1
meas tran t_dn_in_r when v(DNIN)=$&vmid_up rise=1
meas tran t_dn_out_r when v(DNOUT)=$&vmid_dn rise=1
meas tran t_dn_in_f when v(DNIN)=$&vmid_up fall=1
meas tran t_dn_out_f when v(DNOUT)=$&vmid_dn fall=1
meas tran up_nodvdd_v find v(UPOUT0) at=190n
meas tran iup avg i(VSUP) from=60n to=100n
let up_rise_ns = (t_up_out_r - t_up_in_r)*1e9
let up_fall_ns = (t_up_out_f - t_up_in_f)*1e9
let down_rise_ns = (t_dn_out_r - t_dn_in_r)*1e9
let down_fall_ns = (t_dn_out_f - t_dn_in_f)*1e9
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "up_no_dvdd_out_v = $&up_nodvdd_v"
.endc
.end
