* restart: start-up again with VDD up and en_lv cycled
* en_lv goes on, off and on again with off times of 1 us (tp_ctrl's least), 20 us and 200 us,
* each in mid-oscillation, and once during start-up (off 3 us after the first enable, for 1 us).
* Every case starts from every node at 0 V (uic), VDD ramping up in 0.5 us before en_lv's first
* rise at 1 us, and prints ten_NAME, the second enable that its start-up counts from.
.param t1=1u t2=30u t3=31u
Vdd   vdd   0 pwl(0 0 0.5u {vdd})
Vcore vcore 0 {vdd_core}
Ven   en_lv 0 pwl(0 0 {t1} 0 {t1+10n} {vdd_core} {t2} {vdd_core} {t2+10n} 0 {t3} 0 {t3+10n} {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
.include $ROOT/netlist/tp_core.spice
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.up @n.xdut.xcore.xptat.xr1.nr1[ibody]

* OFF 1 US
alterparam t1 = 1u
alterparam t2 = 30u
alterparam t3 = 31u
reset
tran 2n 81u 30u 5n uic
let up = v(xdut.up)
* ibody reads negative for a current from nb into nq
let i0 = -@n.xdut.xcore.xptat.xr1.nr1[ibody]
wrdata restart_off1.txt up i0
echo "ten_off1 = 31e-6"
echo "tstop_off1 = 81e-6"
destroy all

* OFF 20 US
alterparam t1 = 1u
alterparam t2 = 30u
alterparam t3 = 50u
reset
tran 2n 100u 49u 5n uic
let up = v(xdut.up)
let i0 = -@n.xdut.xcore.xptat.xr1.nr1[ibody]
wrdata restart_off20.txt up i0
echo "ten_off20 = 50e-6"
echo "tstop_off20 = 100e-6"
destroy all

* OFF 200 US
alterparam t1 = 1u
alterparam t2 = 30u
alterparam t3 = 230u
reset
tran 2n 280u 229u 5n uic
let up = v(xdut.up)
let i0 = -@n.xdut.xcore.xptat.xr1.nr1[ibody]
wrdata restart_off200.txt up i0
echo "ten_off200 = 230e-6"
echo "tstop_off200 = 280e-6"
destroy all

* OFF DURING START-UP
alterparam t1 = 1u
alterparam t2 = 4u
alterparam t3 = 5u
reset
tran 2n 55u 4u 5n uic
let up = v(xdut.up)
let i0 = -@n.xdut.xcore.xptat.xr1.nr1[ibody]
wrdata restart_midstart.txt up i0
echo "ten_midstart = 5e-6"
echo "tstop_midstart = 55e-6"
destroy all
.endc
.end
