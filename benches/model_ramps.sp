* model_ramps: vc driven through the trip points, the comparator steering the mirror
* Run by tools/model_bench.py, which puts the corner's header, the cells, netlist/tareperiod.spice
* and the .param lines vl, vh (the thresholds from model_dc), sr (the ramp of the source into
* the timing capacitor, V/s) and t0 (ramp start) before this deck. The timing capacitor is
* left out: vc is a source, and its current is what the mirror, the switches and vc's other
* capacitance take. First the trip points at sr/20, then one edge each way at sr.
.param lo = {vl - 0.08}
.param t1 = {t0 + (vh - 0.03 - lo) / sr}
.param t2 = {t1 + 0.06 / (sr / 20)}
.param t3 = {t2 + 0.3u}
.param t4 = {t3 + (vh - vl) / sr}
.param t5 = {t4 + 0.06 / (sr / 20)}
.param t6 = {t5 + 0.3u}
.param t7 = {t6 + 0.05 / sr}
.param t8 = {t7 + 0.5u}
.param t9 = {t8 + (vh + 0.25 - lo) / sr}
.param t10 = {t9 + 0.3u}
.param t11 = {t10 + 0.17 / sr}
.param t12 = {t11 + 0.5u}
.param t13 = {t12 + (vh + 0.08 - vl + 0.25) / sr}
.param tstop = {t13 + 0.2u}
Vdd   vdd   0 pwl(0 0 0.5u 0 1.5u {vdd})
Vcore vcore 0 pwl(0 0 0.5u 0 1.5u {vdd_core})
Ven   en_lv 0 pwl(0 0 2u 0 2.01u {vdd_core})
Xlvl  vdd 0 vcore en_lv up EN ENB osc_lv tp_lvl
Xcore vdd 0 EN ENB pg pg pc tp_core
Xsu   vdd 0 EN ENB pg pc tp_startup
Xmir  vdd 0 EN ENB pg pc up upb vc tp_mirror
Xth   vdd 0 EN ENB pg pc vh vl tp_thresh
Xcmp  vdd 0 EN ENB pg pc vc vh vl up upb tp_comp
Xw    0 pg pc vc vh vl EN ENB tp_wires
Cosc  osc_lv 0 10f
* slow through vh and vl, then the rising edge (t8 to t9) and the falling edge (t12 to t13)
Vvc   vc 0 pwl(0 {lo} {t0} {lo} {t1} {vh - 0.03} {t2} {vh + 0.03} {t3} {vh + 0.03}
+ {t4} {vl + 0.03} {t5} {vl - 0.03} {t6} {vl - 0.03} {t7} {lo} {t8} {lo} {t9} {vh + 0.25}
+ {t10} {vh + 0.25} {t11} {vh + 0.08} {t12} {vh + 0.08} {t13} {vl - 0.25})
.tran 1n {tstop} 0 10n uic
.control
set num_threads=1
save vc up i(vvc) i(vdd)
run
let ivc = i(vvc)
let idd = -i(vdd)
let vup = v(up)
set wr_singlescale
set wr_vecnames
wrdata model_ramps.txt vc ivc vup idd
.endc
.end
