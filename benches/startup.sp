* startup: tareperiod from an unpowered, zero-current state (specification, acceptance;
* design review DR-6). Every node starts at 0 V with no operating point (uic); VDD and VDD_CORE
* ramp from 0 V in 1 us; en_lv rises through tp_lvl at 5 us. tools/period.py takes t_start
* from en_lv to the later of: I0 at 90 % of a final value inside the corner's band, and the end
* of the first period from which every period lies within 1 % of the steady period.
Vdd   vdd   0 pwl(0 0 1u 0 2u {vdd})
Vcore vcore 0 pwl(0 0 1u 0 2u {vdd_core})
Ven   en_lv 0 pwl(0 0 5u 0 5.01u {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
* Replica of the core's resistor at 0.1 V: its current gives R at this corner and temperature,
* so I0 = V(R) / R comes from the simulation.
.include $ROOT/benches/rrep.spice
.include $ROOT/netlist/tp_core.spice
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
tran 2n 70u 0 5n uic
let up   = v(xdut.up)
let vr   = v(xdut.xcore.nb) - v(xdut.xcore.xptat.nq)
let irep = i(vrep)
set wr_singlescale
set wr_vecnames
wrdata startup.txt up vr irep
.endc
.end
