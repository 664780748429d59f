* ramp_slow: VDD ramps from a dead supply in 1 ms with en_lv already high
* Every node starts at 0 V (uic). The start-up counts from the time VDD enters its operating
* range (3.0 V, or the corner's VDD if lower); the run watches from there as the ramp bench does.
Vdd   vdd   0 pwl(0 0 1u 0 1001u {vdd})
Vcore vcore 0 {vdd_core}
Ven   en_lv 0 pwl(0 0 0.1u 0 0.11u {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
* the corner's supply and the kit's resistor and capacitor corners, as numbers for the control
Vsup  sup 0 {vdd}
Vpar  par 0 {rsh_rhigh / 1360 * cap_cpara}
.include $ROOT/netlist/tareperiod.spice
* The oscillator's edges, some 550 time points a period, set the run time: 7 minutes at tt, 5 at
* slow and over 15 at fast, whatever the step limit. Looser tolerances stop the oscillator or the
* run, so they stay.
.option klu itl4=40
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TIMES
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
let stop = 1u + 1m * vop / vsup + watch
let from = stop - watch - 2u
set stop = $&stop
set from = $&from

* The oscillator comes alive near 1.8 V, some 500 us into the ramp, and costs most of the run.
save xdut.up @n.xdut.xcore.xr1.nr1[ibody]
tran 2n $stop $from 10n uic
let up = v(xdut.up)
* ibody reads negative for a current from nb into nq
let i0 = -@n.xdut.xcore.xr1.nr1[ibody]
wrdata ramp_ramp1ms.txt up i0
echo "rampstart_ramp1ms = 1e-6"
echo "ramplen_ramp1ms = 1e-3"
echo "tstop_ramp1ms = $stop"
.endc
.end
