rectifier: whole tiarect circuit on the bench link, 118 carrier cycles at 50 ohm, up to 136 at 500 ohm
.include cells.inc
.include link.inc
.include host.inc
.param rload=50 test_cycle=1000

* run length
* The delay window closes at cycle 116. At 500 ohm the bridge bursts every 30 to 80 cycles and its
* measuring window needs three burst starts, so that run ends two cycles after its third.
.param cycles={rload<100?118:136} tmax=0.4n
.param burst_starts={rload>=500?3:0}
.csparam burst_starts={burst_starts} cycle={1/f0} run_end={cycles/f0}

xdut ac1 ac2 vo vo_drv vo_ctl 0 dvdd rst_n vref test read_out tiarect

.include start.inc

.tran 0.5n {cycles/f0} 0 {tmax}
.save v(vo) v(ac1) v(ac2) i(vin1) i(vin2) i(vload) i(vctl) i(vdvdd) i(vdrv)
+ v(xdut.gp1) v(xdut.gp2) v(xdut.gs) v(xdut.ramp_rst_l)
+ v(xdut.vc_on1) v(xdut.vc_off1) v(xdut.vc_on2) v(xdut.vc_off2) v(xdut.ea) v(xdut.ramp)
+ v(xdut.xside1.win_on) v(xdut.xside1.win_off) v(xdut.xside2.win_on) v(xdut.xside2.win_off)

* Whole-circuit runs use a looser relative tolerance than the block benches, for run time.
.option reltol=5e-3

* Off transistors leave stack nodes with no DC path, and the operating point failed on them. A
* 1 Tohm shunt on every node lets gmin stepping converge and loads nothing.
.option rshunt=1e12

* KLU is not used. With it the operating point stalls in gmin stepping at the slow and fast
* corners and falls back to the transient one, also with no nodesets or with nodesets at the
* sparse solution. The default sparse solver converges at every corner, and costs 15 to 20 %
* more in the transient.

.control
set xtrtol=7
if burst_starts = 0
  run
else
  let seen = 0
  let last = 0
  stop when v(xdut.gs) > 0.9
  run
  dowhile (seen < burst_starts) & (last < 0.999*run_end)
    delete all
    stop when v(xdut.gs) < 0.9
    resume
    let last = time[length(time) - 1]
    let seen = seen + 1
    if seen < burst_starts
      delete all
      stop when v(xdut.gs) > 0.9
      resume
      let last = time[length(time) - 1]
    end
  end
  delete all
  if last < 0.999*run_end
    let finish = last + 2*cycle
    stop when time > $&finish
    resume
  end
end
rusage all
set wr_singlescale
set wr_vecnames
let iac1 = i(vin1)
let iac2 = i(vin2)
let iload = i(vload)
let ictl = i(vctl)
let idvdd = -i(vdvdd)
let idrv = i(vdrv)
let gp1 = v(xdut.gp1)
let gp2 = v(xdut.gp2)
let gs = v(xdut.gs)
let ramp_rst = v(xdut.ramp_rst_l)
let vc_on1 = v(xdut.vc_on1)
let vc_off1 = v(xdut.vc_off1)
let vc_on2 = v(xdut.vc_on2)
let vc_off2 = v(xdut.vc_off2)
let ea = v(xdut.ea)
let ramp = v(xdut.ramp)
let win_on1 = v(xdut.xside1.win_on)
let win_off1 = v(xdut.xside1.win_off)
let win_on2 = v(xdut.xside2.win_on)
let win_off2 = v(xdut.xside2.win_off)
wrdata rectifier.txt vo ac1 ac2 iac1 iac2 iload gp1 gp2 gs ramp_rst ictl idvdd idrv vc_on1 vc_off1 vc_on2 vc_off2 ea ramp win_on1 win_off1 win_on2 win_off2
.endc
