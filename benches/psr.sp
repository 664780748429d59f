* psr: period shift over the supply range
* The period at 3.0, 3.3 and 3.6 V, and at the corner's supply 2 C either side of its
* temperature for the local slope. Each run starts from a dead supply.
.param vs=3.3
Vdd   vdd   0 pwl(0 0 1u {vs})
Vcore vcore 0 {vdd_core}
Ven   en_lv 0 pwl(0 0 2u 0 2.01u {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
* the corner's supply and temperature, as numbers for the control section
Vpar  par 0 {vdd}
Rpar  par 0 1meg
* the kit's resistor and capacitor corners
Vkp   kp 0 {rsh_rhigh / 1360 * cap_cpara}
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a 2 ns transient from zero (no operating point: the powered-down sensor has none, its npn
* units being at zero current) sets the instances' temperature
tran 1n 2n 0 1n uic
let vsup = @vpar[dc]
let theta = @rpar[temp]
* run length: start-up and 9 periods at this temperature and process, estimated as in conv4
* but without its 1.5 margin; 5 ns steps give the same periods as 2 ns to 4e-5 of T in half the
* time
let tslow = 2.75u * exp(0.0076 * (27 - theta)) * @vkp[dc]
let tstop = 14u + 9 * tslow
let tminus = theta - 2
let tplus = theta + 2
set vsup = $&vsup
set theta = $&theta
set tminus = $&tminus
set tplus = $&tplus
set tstop = $&tstop
echo "tstop_s = $tstop"
destroy all

alterparam vs = 3.0
reset
tran 1n $tstop 0 5n uic
let up = v(xdut.up)
wrdata psr_v3.0.txt up
destroy all

alterparam vs = 3.3
reset
tran 1n $tstop 0 5n uic
let up = v(xdut.up)
wrdata psr_v3.3.txt up
destroy all

alterparam vs = 3.6
reset
tran 1n $tstop 0 5n uic
let up = v(xdut.up)
wrdata psr_v3.6.txt up
destroy all

* the local slope, at the corner's own supply
alterparam vs = $vsup
reset
option temp = $tminus
tran 1n $tstop 0 5n uic
let up = v(xdut.up)
wrdata psr_tminus.txt up
destroy all

reset
option temp = $tplus
tran 1n $tstop 0 5n uic
let up = v(xdut.up)
wrdata psr_tplus.txt up
destroy all
option temp = $theta
.endc
.end
