* pg_load: gate and wire load that the rest of tareperiod puts on pg and pc
* The consumers (tp_startup, tp_mirror, tp_thresh, tp_comp) with pg and pc held by sources at
* the loop bench's operating point at tt, taken as offsets from VDD; C = Im(i)/(2 pi f) at
* 0.55 MHz, near the loop's unity-gain frequency. loop_core lumps the result on tp_core.
.param apg=1 apc=0
Vdd  vdd 0 {vdd}
Venb enb 0 0
Vpg  pg vdd dc -1.261 ac {apg}
Vpc  pc vdd dc -1.844 ac {apc}
Xsu  vdd 0 vdd enb pg pc tp_startup
Xmir vdd 0 vdd enb pg pc up upb vc tp_mirror
Xth  vdd 0 vdd enb pg pc vh vl tp_thresh
Xcmp vdd 0 vdd enb pg pc vc vh vl up upb tp_comp
.control
set num_threads=1
op
ac lin 1 0.55meg 0.55meg
let cpg_pf = -1e12 * imag(i(vpg)) / (2 * pi * 0.55e6)
alterparam apg = 0
alterparam apc = 1
reset
op
ac lin 1 0.55meg 0.55meg
let cpc_pf = -1e12 * imag(i(vpc)) / (2 * pi * 0.55e6)
echo "cpg_pf = $&ac1.cpg_pf"
echo "cpc_pf = $&cpc_pf"
.endc
.end
