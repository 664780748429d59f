* supply: VDD current from a transient, never from .op
* VDD and VDD_CORE ramp up in 0.5 us from every node at 0 V (uic: the powered-down npn units
* have no operating point). Enabled, the mean is over the last 3 whole periods before en_lv
* falls at 61 us. Powered down, it is over 1 us from 20 us after that (81 us), and again with
* VDD_CORE at 0 V (103 us); idd_off is the larger.
Vdd   vdd   0 pwl(0 0 0.5u {vdd})
Vcore vcore 0 pwl(0 0 0.5u {vdd_core} 82u {vdd_core} 82.1u 0)
Ven   en_lv 0 pwl(0 0 1u 0 1.01u {vdd_core} 61u {vdd_core} 61.01u 0)
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
tran 2n 104.5u 0 5n uic
let up    = v(xdut.up)
let idd   = i(vdd)
let icore = i(vcore)
set wr_singlescale
set wr_vecnames
wrdata supply.txt up idd icore
.endc
.end
