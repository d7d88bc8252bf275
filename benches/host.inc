* Host pins and precharge of the benches that start at V_O = 1.8 V

* host pins through their source impedance
vdvdd dvdd 0 {vdd_d}
vreference reference 0 1.2
rreference reference vref 1k
vreset reset 0 pwl(0 0 {2/f0} 0 {2/f0+0.5n} {vdd_d})
rreset reset rst_n 1k
vtest test_drive 0 pwl(0 0 {test_cycle/f0} 0 {test_cycle/f0+0.5n} {vdd_d})
rtest test_drive test 1k

* precharge: holds C_L at 1.8 V for the operating point, released after 1 ns
vprecharge precharge 0 1.8
sprecharge precharge load release 0 precharge_switch
vrelease release 0 pwl(0 1 1n 1 1.2n 0)
.model precharge_switch sw vt=0.5 vh=0 ron=0.01 roff=1e12
