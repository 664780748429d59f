* ramp: VDD ramps from a dead supply, with en_lv already high and with VDD_CORE still at 0 V
* With en_lv high, VDD ramps in 1 us; the start-up counts from the time VDD enters its operating
* range (3.0 V, or the corner's VDD if lower). The 1 ms ramp with en_lv high is ramp_slow.sp.
* With VDD_CORE and en_lv at 0 V, VDD ramps in 1 us and in 1 ms and holds for 21 us; EN must stay
* low and the VDD current at leakage. Every case starts from every node at 0 V (uic).
.param tr0=1u tr1=2u vcon=1 enon=1
Vdd   vdd   0 pwl(0 0 {tr0} 0 {tr1} {vdd})
Vcore vcore 0 {vdd_core*vcon}
Ven   en_lv 0 pwl(0 0 0.1u 0 0.11u {vdd_core*enon})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
* the corner's supply and the kit's resistor and capacitor corners, as numbers for the control
Vsup  sup 0 {vdd}
Vpar  par 0 {rsh_rhigh / 1360 * cap_cpara}
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TIMES
* The en_lv case watches from VDD entering its range for at least 42 us and for 20 us and 4 of
* the slowest periods at this temperature and process, as in conv4 and restart.
let vsup = @vsup[dc]
let vop = vsup
if vsup > 3.0
  let vop = 3.0
end
let theta = $temp
let kproc = @vpar[dc]
let tslow = 2.75u * exp(0.0076 * (27 - theta)) * kproc * 1.5
let watch = 20u + 4 * tslow
if watch < 42u
  let watch = 42u
end
let stop1us = 1u + 1u * vop / vsup + watch
set stop1us = $&stop1us
save xdut.up xdut.en vdd vdd#branch @n.xdut.xcore.xr1.nr1[ibody]

* EN HIGH, VDD IN 1 US
alterparam tr0 = 1u
alterparam tr1 = 2u
alterparam vcon = 1
alterparam enon = 1
reset
tran 2n $stop1us 0 5n uic
let up = v(xdut.up)
* ibody reads negative for a current from nb into nq
let i0 = -@n.xdut.xcore.xr1.nr1[ibody]
wrdata ramp_ramp1us.txt up i0
echo "rampstart_ramp1us = 1e-6"
echo "ramplen_ramp1us = 1e-6"
echo "tstop_ramp1us = $stop1us"
destroy all

* VDD_CORE AT 0 V, VDD IN 1 US
alterparam tr0 = 1u
alterparam tr1 = 2u
alterparam vcon = 0
alterparam enon = 0
reset
tran 2n 23u 0 5n uic
let en = v(xdut.en)
let vd = v(vdd)
let idd = i(vdd)
wrdata ramp_vddfirst1us.txt en vd idd
echo "rampstart_vddfirst1us = 1e-6"
echo "ramplen_vddfirst1us = 1e-6"
echo "tstop_vddfirst1us = 23e-6"
destroy all

* VDD_CORE AT 0 V, VDD IN 1 MS
* Nothing switches here, so a 50 ns maximum step keeps the run short.
alterparam tr0 = 1u
alterparam tr1 = 1001u
reset
tran 10n 1022u 0 50n uic
let en = v(xdut.en)
let vd = v(vdd)
let idd = i(vdd)
wrdata ramp_vddfirst1ms.txt en vd idd
echo "rampstart_vddfirst1ms = 1e-6"
echo "ramplen_vddfirst1ms = 1e-3"
echo "tstop_vddfirst1ms = 1022e-6"
destroy all
.endc
.end
