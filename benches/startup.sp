startup threshold on a slow V_O ramp
.include ../ip/startup.spice

* supply ramp, 0 to the corner supply and back
VRAMP vsrc 0 pwl(0 0 1m {vdd} 1.2m {vdd} 2.2m 0)
RSRC vsrc vo 10

XDUT stu vo_low vo 0 startup
CSTU stu 0 200f
CLOW vo_low 0 20f

BDIFF half 0 v=v(stu)-0.5*v(vo)

.tran 200n 2.2m
.meas tran vstu_on_v find v(vo) when v(half)=0 rise=1 td=0.1m
.meas tran vstu_off_v find v(vo) when v(half)=0 fall=1 td=1.1m
.meas tran vo_low_off_v find v(vo) when v(vo_low)=0.9 fall=1 td=0.1m
.meas tran istartup_ua avg par('-i(VRAMP)*1e6') from=1.05m to=1.15m
.end
