* restart: start-up again with VDD up and en_lv cycled
* en_lv goes on, off and on again with off times of 1 us (tp_ctrl's least), 20 us and 200 us,
* each in mid-oscillation, and once during start-up (off 3 us after the first enable, for 1 us).
* Every case starts from every node at 0 V (uic), VDD ramping up in 0.5 us before en_lv's first
* rise at 1 us, and prints ten_NAME, the second enable that its start-up counts from. The row
* runs the deck twice, so that no run passes 10 minutes at fast: part 1 is off 1 us and off
* 20 us, part 2 off 200 us and off during start-up (tools/period.py holds the same split).
.param t1=1u t2=30u t3=31u
Vdd   vdd   0 pwl(0 0 0.5u {vdd})
Vcore vcore 0 {vdd_core}
Ven   en_lv 0 pwl(0 0 {t1} 0 {t1+10n} {vdd_core} {t2} {vdd_core} {t2+10n} 0 {t3} 0 {t3+10n} {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
* the kit's resistor and capacitor corners, as a number for the control section
Vpar  par 0 {rsh_rhigh / 1360 * cap_cpara}
Vpart npart 0 {part}
.include $ROOT/netlist/tareperiod.spice
* KLU and 40 iterations a step shorten the run, as in ramp_slow.sp.
.option klu itl4=40
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TIMES
* The slowest period at this temperature and process as in conv4. The first enable lasts
* 5 us and 3 of those periods, past any start-up; each case then watches for at least 42 us
* (a start that never comes must read well above 20 us) and for 20 us and 4 periods.
let theta = $temp
let kproc = @vpar[dc]
let part = @vpart[dc]
let tslow = 2.75u * exp(0.0076 * (27 - theta)) * kproc * 1.5
let toff = 1u + 5u + 3 * tslow
let watch = 20u + 4 * tslow
if watch < 42u
  let watch = 42u
end
let on1 = toff + 1u
let on20 = toff + 20u
let on200 = toff + 200u
let stop1 = on1 + watch
let stop20 = on20 + watch
let stop200 = on200 + watch
let stopmid = 5u + watch
let from1 = on1 - 1u
let from20 = on20 - 1u
let from200 = on200 - 1u
set toff = $&toff
set on1 = $&on1
set on20 = $&on20
set on200 = $&on200
set stop1 = $&stop1
set stop20 = $&stop20
set stop200 = $&stop200
set stopmid = $&stopmid
set from1 = $&from1
set from20 = $&from20
set from200 = $&from200
save xdut.up @n.xdut.xcore.xr1.nr1[ibody]

* OFF 1 US
if part = 1
alterparam t1 = 1u
alterparam t2 = $toff
alterparam t3 = $on1
reset
tran 2n $stop1 $from1 5n uic
let up = v(xdut.up)
* ibody reads negative for a current from nb into nq
let i0 = -@n.xdut.xcore.xr1.nr1[ibody]
wrdata restart_off1.txt up i0
echo "ten_off1 = $on1"
echo "tstop_off1 = $stop1"
destroy all
end
* OFF 20 US
if part = 1
alterparam t2 = $toff
alterparam t3 = $on20
reset
tran 2n $stop20 $from20 5n uic
let up = v(xdut.up)
let i0 = -@n.xdut.xcore.xr1.nr1[ibody]
wrdata restart_off20.txt up i0
echo "ten_off20 = $on20"
echo "tstop_off20 = $stop20"
destroy all
end
* OFF 200 US
if part = 2
alterparam t2 = $toff
alterparam t3 = $on200
reset
tran 2n $stop200 $from200 5n uic
let up = v(xdut.up)
let i0 = -@n.xdut.xcore.xr1.nr1[ibody]
wrdata restart_off200.txt up i0
echo "ten_off200 = $on200"
echo "tstop_off200 = $stop200"
destroy all
end
* OFF DURING START-UP
if part = 2
alterparam t2 = 4u
alterparam t3 = 5u
reset
tran 2n $stopmid 4u 5n uic
let up = v(xdut.up)
let i0 = -@n.xdut.xcore.xr1.nr1[ibody]
wrdata restart_midstart.txt up i0
echo "ten_midstart = 5e-6"
echo "tstop_midstart = $stopmid"
destroy all
end
.endc
.end
