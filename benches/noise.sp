* noise: an estimate of the conversion's resolution from .noise (design review DR-5). The real
* cells, biased by the real core, in three fixtures at their operating points:
*   thresholds - tp_thresh's vh and vl;
*   current    - tp_mirror's source (up = 1) and sink (up = 0) currents into vc held mid-ramp
*                at (vh + vl)/2, read as voltages through 1-ohm current-controlled sources;
*   comparator - tp_comp at its trip point (first-stage outputs a and b balanced), noise at
*                v(a, b) referred to its input vc.
* Two short transients of the whole tareperiod at the corner's temperature -2 C and +2 C give
* the period and its slope. tools/noise_est.py turns the spectra into the period jitter of a
* 64-period conversion (crossing noise over the ramp, adding as a random walk; the current's
* noise averaged over the conversion) and the 32 MHz count's quantisation, in quadrature.
* Every figure it prints is an estimate and says so.
Vdd   vdd   0 {vdd}
Vcore vcore 0 {vdd_core}
Ven   en_lv 0 {vdd_core}
Xlvl  vdd 0 vcore en_lv upc EN ENB oscx tp_lvl
Xcore vdd 0 EN ENB pg pg pc tp_core
Xsu   vdd 0 EN ENB pg pc tp_startup
Xth   vdd 0 EN ENB pg pc vh vl tp_thresh
* the charge and discharge currents into vc held mid-ramp
Vuh   uh 0 {vdd}
Vul   ul 0 0
Xms   vdd 0 EN ENB pg pc uh ul vcs tp_mirror
Xmd   vdd 0 EN ENB pg pc ul uh vcd tp_mirror
Emid  vm 0 vol='(v(vh) + v(vl))/2'
Vis   vcs vm 0
Vid   vcd vm 0
His   nis 0 Vis 1
Hid   nid 0 Vid 1
* the comparator with both threshold inputs on one noiseless reference at vh's level (the
* thresholds' own noise is counted from tp_thresh above), its input vc from Vin
Vref  vref 0 dc 1.3
Vin   vcin 0 dc 1 ac 1
Xcmp  vdd 0 EN ENB pg pc vcin vref vref upc upbc tp_comp
* the whole sensor for the period and its slope
* (enabled at the operating point too: a powered-down sensor has no operating point, its npn
* units being at zero current; the transients start from every node at 0 V)
Vdd2  vdd2 0 {vdd}
Ven2  en2  0 {vdd_core}
Xdut  vdd2 0 vcore en2 osc_lv tareperiod
Cosc  osc_lv 0 10f
Vpar  par 0 {vdd}
Rpar  par 0 1meg
.include $ROOT/netlist/tp_core.spice
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let theta = @rpar[temp]
let tstop = 60u
if theta < 0
  let tstop = 80u
end
if theta > 100
  let tstop = 30u
end
let vswing = v(vh) - v(vl)
let i0_ua = 1e6 * i(vis)
echo "vswing_v = $&vswing"
echo "i0_src_ua = $&i0_ua"
let tminus = theta - 2
let tplus = theta + 2
set theta = $&theta
set tminus = $&tminus
set tplus = $&tplus
set tstop = $&tstop
echo "tstop_s = $tstop"

* the comparator's trip point: the input where its first stage balances, with the reference at
* vh. Each noise run leaves its spectra in the plots noise1, noise3, ... (even ones: totals)
let vhv = v(vh)
alter vref dc = vhv
let vlo = vhv - 0.05
let vhi = vhv + 0.05
dc vin $&vlo $&vhi 0.1m
let dab = v(xcmp.a) - v(xcmp.b)
meas dc vtrip when dab=0 cross=1
alter vin dc = vtrip
echo "vtrip_v = $&vtrip"

noise v(vh) vin dec 20 1 1g
setplot noise1
wrdata noise_vh.txt onoise_spectrum
noise v(vl) vin dec 20 1 1g
setplot noise3
wrdata noise_vl.txt onoise_spectrum
noise v(nis) vin dec 20 1 1g
setplot noise5
wrdata noise_isrc.txt onoise_spectrum
noise v(nid) vin dec 20 1 1g
setplot noise7
wrdata noise_isnk.txt onoise_spectrum
noise v(xcmp.a, xcmp.b) vin dec 20 1 1g
setplot noise9
wrdata noise_cmp.txt inoise_spectrum onoise_spectrum
ac dec 20 1 1g
let gab = mag(v(xcmp.a) - v(xcmp.b))
wrdata gain_cmp.txt gab

* period and slope: the whole sensor at theta -2 C and +2 C (the comparator fixture's input
* well away from its trip point, so that it rests in the transients)
alter vin dc = 0
option temp = $tminus
tran 1n $tstop 0 2n uic
let up = v(xdut.up)
wrdata noise_tminus.txt up
destroy all
option temp = $tplus
tran 1n $tstop 0 2n uic
let up = v(xdut.up)
wrdata noise_tplus.txt up
destroy all
option temp = $theta
.endc
.end
