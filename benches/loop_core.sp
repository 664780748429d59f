* loop_core: the PTAT loop of tp_core alone, with the rest of the sensor's load on pg and pc
* Broken between og and pg by a Tian injection as in the loop bench: brk_v an AC voltage in
* series, brk_i an AC current into og, one run each. The other blocks' gates are lumped: the
* pg_load bench gives 0.81 to 0.86 pF on pg and 0.25 to 0.32 pF on pc over the three corners
* (signoff sim at tt, slow and fast, commit 243609e); with the 40 fF of pg and pc wiring in
* tareperiod that makes 0.90 pF and 0.36 pF. The operating point is the end of a 40 us transient
* with the supply ramped in 10 us, and its I0 is printed.
.param bv=1 bi=0
Vdd   vdd 0 {vdd}
Venb  enb 0 0
Xcore vdd 0 vdd enb og pg pc tp_core
Vbrk  og pg dc 0 ac {bv}
Ibrk  0 og dc 0 ac {bi}
Cpg   pg 0 0.90p
Cpc   pc 0 0.36p
.control
set num_threads=1
optran 1 1 1 10n 40u 10u
ac dec 40 10 1g
* ibody reads negative for a current from nb into nq
let i0_op_ua = -1e6 * @n.xcore.xr1.nr1[ibody]
echo "i0_op_ua = $&i0_op_ua"
let tv = -v(og)/v(pg)
alterparam bv = 0
alterparam bi = 1
reset
ac dec 40 10 1g
let iy = i(vbrk)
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
