* model_first: the sensor's first trip, at one temperature
* Run by tools/model_bench.py, which puts the corner's header, the cells, netlist/tareperiod.spice
* and the temperature before this deck. From every node at 0 V (uic), VDD and VDD_CORE ramp in
* 1 us and en_lv rises at 2 us, as in model_dc: the first charge from 0 V meets vh while the
* core and the thresholds start. Only the first trip's time and vc's level there are taken.
Vdd   vdd   0 pwl(0 0 0.5u 0 1.5u {vdd})
Vcore vcore 0 pwl(0 0 0.5u 0 1.5u {vdd_core})
Ven   en_lv 0 pwl(0 0 2u 0 2.01u {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
.control
set num_threads=1
save xdut.vc xdut.up
tran 5n 7u 0 10n uic
let vup = v(xdut.up)
let vc = v(xdut.vc)
set wr_singlescale
set wr_vecnames
wrdata model_first.txt vc vup
.endc
.end
