* lowi0: start-up of a part whose I0 is about 30 % low
* The startup bench with the core's resistor 1.43 times longer, set by alter before the
* transient so that the rest of the core stays the drawn cell with its own mismatch draw.
Vdd   vdd   0 pwl(0 0 1u 0 2u {vdd})
Vcore vcore 0 pwl(0 0 1u 0 2u {vdd_core})
Ven   en_lv 0 pwl(0 0 5u 0 5.01u {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1

* LONGER RESISTOR
let rlen = @n.xdut.xcore.xr1.nr1[l]
alter @n.xdut.xcore.xr1.nr1[l] = 1.43 * rlen
let r_stretch = @n.xdut.xcore.xr1.nr1[l] / rlen
echo "r_stretch = $&r_stretch"

save xdut.up @n.xdut.xcore.xr1.nr1[ibody]
tran 2n 70u 0 5n uic
let up = v(xdut.up)
* ibody reads negative for a current from nb into nq
let i0 = -@n.xdut.xcore.xr1.nr1[ibody]
set wr_singlescale
set wr_vecnames
wrdata startup.txt up i0
.endc
.end
