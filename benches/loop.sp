* loop: the PTAT loop's gain on the whole tareperiod, every consumer on pg (design review DR-2),
* broken between og and pg inside tareperiod by a Tian injection: an AC voltage in series
* (brk_v) and an AC current into og (brk_i), one run each. With Tv = -v(og)/v(pg) and
* Ti = (1 - i(Vbrk))/i(Vbrk), T = (Tv Ti - 1)/(Tv + Ti + 2). The operating point comes with the
* start-up injector in place; its I0 (V(R) over the replica resistor) is printed, and
* tools/period.py gives pm_deg and ugf_mhz only if I0 lies in the corner's band (DR-9).
.param bv=1 bi=0
Vdd   vdd   0 {vdd}
Vcore vcore 0 {vdd_core}
Ven   en_lv 0 {vdd_core}
Xdut  vdd 0 vcore en_lv osc_lv tareperiod brk_v={bv} brk_i={bi}
Cosc  osc_lv 0 10f
.include $ROOT/benches/rrep.spice
.include $ROOT/netlist/tp_core.spice
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
op
let i0_op_ua = 1e6 * (v(xdut.xcore.nb) - v(xdut.xcore.xptat.nq)) * (-i(vrep)) / 0.1
echo "i0_op_ua = $&i0_op_ua"
ac dec 40 10 1g
let tv = -v(xdut.og)/v(xdut.pg)
alterparam bv = 0
alterparam bi = 1
reset
ac dec 40 10 1g
let iy = i(v.xdut.vbrk)
let ti = (1 - iy)/iy
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dc_gain_db = tdb[0]
let dc_phase_deg = tph[0]
echo "dc_gain_db = $&dc_gain_db"
echo "dc_phase_deg = $&dc_phase_deg"
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_raw_deg = 180 + ph_ugf
let ugf_raw_mhz = ugf_hz / 1e6
echo "pm_raw_deg = $&pm_raw_deg"
echo "ugf_raw_mhz = $&ugf_raw_mhz"
.endc
.end
