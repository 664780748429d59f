* restart: start-up again in use (design review DR-8). VDD is up and en cycles each conversion:
* en_lv on-off-on with off times of 1 us (tp_ctrl's least, 32 clocks), 20 us and 200 us, all
* in mid-oscillation, and once during start-up (off 3 us after the first enable, for 1 us);
* then VDD ramps of 1 us and 1 ms with en_lv already high, from a dead supply and every node at
* 0 V. Every run starts with every node at 0 V (uic: npn13G2's self-heating model has no
* operating point at zero current); in the en cases VDD ramps up in 0.5 us, before en_lv's first
* rise at 1 us. Each case prints ten_NAME, the time its figure counts from (the second enable),
* or, for a ramp, rampstart_NAME and ramplen_NAME: tools/period.py counts a ramp's figure from
* the time VDD reaches the operating range (3.0 V, or the corner's VDD if lower).
* tools/period.py gives each case's start-up time and the worst, t_restart_us.
.param t1=1u t2=30u t3=31u tr0=0 tr1=0.5u
Vdd   vdd   0 pwl(0 0 {tr0} 0 {tr1} {vdd})
Vcore vcore 0 {vdd_core}
Ven   en_lv 0 pwl(0 0 {t1} 0 {t1+10n} {vdd_core} {t2} {vdd_core} {t2+10n} 0 {t3} 0 {t3+10n} {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
.include $ROOT/benches/rrep.spice
.include $ROOT/netlist/tp_core.spice
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* en_lv cycled with VDD up

* off1: en_lv on at 1e-06, off at 3e-05, on again at 3.1e-05
alterparam t1 = 1e-06
alterparam t2 = 3e-05
alterparam t3 = 3.1e-05
alterparam tr0 = 0
alterparam tr1 = 0.5u
reset
tran 2n 8.1e-05 3e-05 5n uic
let up   = v(xdut.up)
let vr   = v(xdut.xcore.nb) - v(xdut.xcore.xptat.nq)
let irep = i(vrep)
wrdata restart_off1.txt up vr irep
echo "ten_off1 = 3.1e-05"
destroy all

* off20: en_lv on at 1e-06, off at 3e-05, on again at 5e-05
alterparam t1 = 1e-06
alterparam t2 = 3e-05
alterparam t3 = 5e-05
alterparam tr0 = 0
alterparam tr1 = 0.5u
reset
tran 2n 0.0001 4.9e-05 5n uic
let up   = v(xdut.up)
let vr   = v(xdut.xcore.nb) - v(xdut.xcore.xptat.nq)
let irep = i(vrep)
wrdata restart_off20.txt up vr irep
echo "ten_off20 = 5e-05"
destroy all

* off200: en_lv on at 1e-06, off at 3e-05, on again at 0.00023
alterparam t1 = 1e-06
alterparam t2 = 3e-05
alterparam t3 = 0.00023
alterparam tr0 = 0
alterparam tr1 = 0.5u
reset
tran 2n 0.00028 0.000229 5n uic
let up   = v(xdut.up)
let vr   = v(xdut.xcore.nb) - v(xdut.xcore.xptat.nq)
let irep = i(vrep)
wrdata restart_off200.txt up vr irep
echo "ten_off200 = 0.00023"
destroy all

* midstart: en_lv on at 1e-06, off at 4e-06, on again at 5e-06
alterparam t1 = 1e-06
alterparam t2 = 4e-06
alterparam t3 = 5e-06
alterparam tr0 = 0
alterparam tr1 = 0.5u
reset
tran 2n 5.5e-05 4e-06 5n uic
let up   = v(xdut.up)
let vr   = v(xdut.xcore.nb) - v(xdut.xcore.xptat.nq)
let irep = i(vrep)
wrdata restart_midstart.txt up vr irep
echo "ten_midstart = 5e-06"
destroy all

* VDD ramps with en_lv already high

* ramp1us: VDD from 0 V to the corner's supply in 1e-06 s from 1 us, en_lv high from 0.1 us
alterparam t1 = 0.1u
alterparam t2 = 10
alterparam t3 = 11
alterparam tr0 = 1u
alterparam tr1 = 2e-06
reset
tran 2n 5.2e-05 0 5n uic
let up   = v(xdut.up)
let vr   = v(xdut.xcore.nb) - v(xdut.xcore.xptat.nq)
let irep = i(vrep)
wrdata restart_ramp1us.txt up vr irep
echo "rampstart_ramp1us = 1e-06"
echo "ramplen_ramp1us = 1e-06"
destroy all

* ramp1ms: VDD from 0 V to the corner's supply in 0.001 s from 1 us, en_lv high from 0.1 us
alterparam t1 = 0.1u
alterparam t2 = 10
alterparam t3 = 11
alterparam tr0 = 1u
alterparam tr1 = 0.001001
reset
tran 2n 0.001051 0.000829 5n uic
let up   = v(xdut.up)
let vr   = v(xdut.xcore.nb) - v(xdut.xcore.xptat.nq)
let irep = i(vrep)
wrdata restart_ramp1ms.txt up vr irep
echo "rampstart_ramp1ms = 1e-06"
echo "ramplen_ramp1ms = 0.001"
destroy all
.endc
.end
