* lowi0: the startup bench on a part whose I0 is about 30 % low
* The core's resistor is made 43 % longer by alter before the transient, so the deck follows the
* drawn cell and its mismatch draw. The post reads I0 through the replica resistor, which keeps
* the nominal length, so its i0_ua is V(R) over the nominal R; i0_low_ua is the current in R.
Vdd   vdd   0 pwl(0 0 1u 0 2u {vdd})
Vcore vcore 0 pwl(0 0 1u 0 2u {vdd_core})
Ven   en_lv 0 pwl(0 0 5u 0 5.01u {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
.include $ROOT/benches/rrep.spice
.include $ROOT/netlist/tp_core.spice
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
let rlen = @n.xdut.xcore.xptat.xr1.nr1[l]
alter @n.xdut.xcore.xptat.xr1.nr1[l] = 1.43 * rlen
let r_stretch = @n.xdut.xcore.xptat.xr1.nr1[l] / rlen
echo "r_stretch = $&r_stretch"
save v(xdut.up) v(xdut.xcore.nb) v(xdut.xcore.xptat.nq) i(vrep) @n.xdut.xcore.xptat.xr1.nr1[ibody]
tran 2n 70u 0 5n uic
let up   = v(xdut.up)
let vr   = v(xdut.xcore.nb) - v(xdut.xcore.xptat.nq)
let irep = i(vrep)
let i0   = -1e6 * @n.xdut.xcore.xptat.xr1.nr1[ibody]

* I0 over the last 40 us: a relaxing injector shows as a spread of tens of percent
meas tran i0_low_ua avg i0 from=30u to=70u
meas tran i0_min_ua min i0 from=30u to=70u
meas tran i0_max_ua max i0 from=30u to=70u
let i0_spread_pct = 100 * (i0_max_ua - i0_min_ua) / i0_low_ua
echo "i0_spread_pct = $&i0_spread_pct"

set wr_singlescale
set wr_vecnames
wrdata startup.txt up vr irep
.endc
.end
