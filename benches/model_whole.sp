* model_whole: the whole sensor from an unpowered state, for the model's comparison
* Run by tools/model_bench.py, which puts the corner's header, the cells, netlist/tareperiod.spice,
* the temperature and the .param tstop before this deck. As the startup bench: every node at
* 0 V (uic), VDD and VDD_CORE ramp in 1 us, en_lv rises at 5 us.
Vdd   vdd   0 pwl(0 0 1u 0 2u {vdd})
Vcore vcore 0 pwl(0 0 1u 0 2u {vdd_core})
Ven   en_lv 0 pwl(0 0 5u 0 5.01u {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
.tran 2n {tstop} 0 5n uic
.control
set num_threads=1
save xdut.up @n.xdut.xcore.xr1.nr1[ibody] i(vdd)
run
let up = v(xdut.up)
* ibody reads negative for a current from nb into nq
let i0 = -@n.xdut.xcore.xr1.nr1[ibody]
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata model_whole.txt up i0 idd
.endc
.end
