* startup: tareperiod from an unpowered, zero-current state
* Every node starts at 0 V with no operating point (uic); VDD and VDD_CORE ramp from 0 V in 1 us;
* en_lv rises through tp_lvl at 5 us. I0 is the current in the core's resistor.
Vdd   vdd   0 pwl(0 0 1u 0 2u {vdd})
Vcore vcore 0 pwl(0 0 1u 0 2u {vdd_core})
Ven   en_lv 0 pwl(0 0 5u 0 5.01u {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
* 1e15 ohm from every node: without it the step control lost a core npn at the power-down edge
* of the enable fault at fast
option rshunt=1e15
save xdut.up @n.xdut.xcore.xr1.nr1[ibody]
tran 2n 70u 0 4n uic
let up = v(xdut.up)
* ibody reads negative for a current from nb into nq
let i0 = -@n.xdut.xcore.xr1.nr1[ibody]
set wr_singlescale
set wr_vecnames
wrdata startup.txt up i0
.endc
.end
