* loop: the PTAT loop's gain on the whole tareperiod, every consumer on pg
* The loop is broken between og and pg inside tareperiod by a Tian injection: an AC voltage in
* series (brk_v) and an AC current into og (brk_i), one run each. With Tv = -v(og)/v(pg) and
* Ti = (1 - i(Vbrk))/i(Vbrk), T = (Tv Ti - 1)/(Tv + Ti + 2). The operating point comes with the
* start-up injector in place; its I0, the current in the core's resistor, is printed, and
* tools/period.py gives pm_deg and ugf_mhz only if I0 lies in its band.
* The sensor oscillates, so Newton finds no operating point: it is the end of a 40 us transient
* with the supplies ramped in 10 us. The timing capacitor is set to 1 uF for both runs, so that
* the oscillator stays at the start of a charge phase. Left at 2 pF, vc integrates in the
* linearised circuit and its gate coupling into pg and pc swamps the loop at low frequency.
.param bv=1 bi=0
Vdd   vdd   0 {vdd}
Vcore vcore 0 {vdd_core}
Ven   en_lv 0 {vdd_core}
Xdut  vdd 0 vcore en_lv osc_lv tareperiod brk_v={bv} brk_i={bi}
Cosc  osc_lv 0 10f
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
optran 1 1 1 10n 40u 10u
alter @c.xdut.xmir.xct.c1[capacitance]=1u
* no separate op: a second transient would start where the first ended
ac dec 40 10 1g
* ibody reads negative for a current from nb into nq
let i0_op_ua = -1e6 * @n.xdut.xcore.xr1.nr1[ibody]
echo "i0_op_ua = $&i0_op_ua"
let tv = -v(xdut.og)/v(xdut.pg)
alterparam bv = 0
alterparam bi = 1
reset
alter @c.xdut.xmir.xct.c1[capacitance]=1u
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
