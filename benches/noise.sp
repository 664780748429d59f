* noise: resolution estimate of one 64-period conversion from .noise
* Three fixtures at their operating points: tp_thresh's vh and vl, tp_mirror's source and sink
* currents with vc held mid-ramp, and tp_comp 2 mV below a noiseless reference at vh's level.
* ngspice has no periodic noise analysis, so tools/noise_est.py turns the spectra into period
* jitter with T = 2 CT Vsw / I0 from this operating point, and prints an estimate.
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
* Both mirrors' first-ramp boost held off, as it is from the first fall of up: its latch
* node has only a weak leak in DC, so an op found it set (2.1 uA from the source) at slow.
Varms xms.armed 0 0
Varmd xmd.armed 0 0
Emid  vm 0 vol='(v(vh) + v(vl))/2'
Vis   vcs vm 0
Vid   vcd vm 0
His   nis 0 Vis 1
Hid   nid 0 Vid 1
* the comparator with both threshold inputs on one noiseless reference at vh's level (the
* thresholds' own noise is counted from tp_thresh above), its input vc from Vin
.param vref0=1.3 vin0=1
Vref  vref 0 dc {vref0}
Vin   vcin 0 dc {vin0} ac 1
Xcmp  vdd 0 EN ENB pg pc vcin vref vref upc upbc tp_comp
* replica of tp_mirror's timing capacitor (same cap_cmim geometry): its AC current gives CT at
* this corner
Vcr   crep 0 dc 0 ac 1
* the corner's temperature, as a number for the control section
Rpar  par 0 1meg
Vpar  par 0 {vdd}
Xcrep crep 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
* Every analysis after the first starts from a reset circuit. Its operating point is then found
* from zero as the first one is; started from the last solution, the transient op failed on the
* extracted core.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the transient op in 20 ns steps: in 100 ns steps it failed with the comparator at
* its trip point on the extracted core
optran 1 1 1 20n 10u 0
op
let vswing = v(vh) - v(vl)
let i0_ua = 1e6 * i(vis)
echo "vswing_v = $&vswing"
echo "i0_src_ua = $&i0_ua"
* ibody reads negative for a current from nb into nq
let i0_core_ua = -1e6 * @n.xcore.xr1.nr1[ibody]
echo "i0_core_ua = $&i0_core_ua"
let vhv = v(vh)
* the comparator 2 mV below its reference at vh's level
let vlo = vhv - 0.002
alterparam vref0 = $&vhv
alterparam vin0 = $&vlo

* Each noise run leaves its spectra in the plots noise1, noise3, ... (even ones: totals)
reset
noise v(vh) vin dec 20 1 1g
setplot noise1
wrdata noise_vh.txt onoise_spectrum
reset
noise v(vl) vin dec 20 1 1g
setplot noise3
wrdata noise_vl.txt onoise_spectrum
reset
noise v(nis) vin dec 20 1 1g
setplot noise5
wrdata noise_isrc.txt onoise_spectrum
reset
noise v(nid) vin dec 20 1 1g
setplot noise7
wrdata noise_isnk.txt onoise_spectrum
reset
noise v(xcmp.a, xcmp.b) vin dec 20 1 1g
setplot noise9
wrdata noise_cmp.txt inoise_spectrum onoise_spectrum
* the thresholds' difference, correlated parts and all
reset
noise v(vh, vl) vin dec 20 1 1g
setplot noise11
wrdata noise_vd.txt onoise_spectrum
* the source and sink currents' sum (i(Vid) is the sink's, negative): the mean that sets the period
reset
noise v(nis, nid) vin dec 20 1 1g
setplot noise13
wrdata noise_isum.txt onoise_spectrum
* each analysis solves its own operating point: the core's current after the last noise run and
* after the ac run tells the post that they found the running sensor
let i0_noise_ua = -1e6 * @n.xcore.xr1.nr1[ibody]
echo "i0_noise_ua = $&i0_noise_ua"
reset
ac dec 20 1 1g
let i0_ac_ua = -1e6 * @n.xcore.xr1.nr1[ibody]
echo "i0_ac_ua = $&i0_ac_ua"
let gab = mag(v(xcmp.a) - v(xcmp.b))
wrdata gain_cmp.txt gab
let ct_pf = 1e12 * mag(i(vcr)[120]) / (2 * pi * frequency[120])
echo "ct_pf = $&ct_pf"

* the swing and the current at the corner's temperature -2 C and +2 C, each at the end of a
* 40 us start from a dead circuit with the supplies ramped in 1 us: an op at a shifted
* temperature failed at random on the extracted core, where every transient start holds. The
* ramps are set here only: with them in the netlist the first op found the all-off state.
let theta = @rpar[temp]
let tminus = theta - 2
let tplus = theta + 2
set tminus = $&tminus
set tplus = $&tplus
let vsup = @vdd[dc]
let vcor = @vcore[dc]
set vsup = $&vsup
set vcor = $&vcor
reset
option temp = $tminus
alter @vdd[pwl] = [ 0 0 1u $vsup ]
alter @vcore[pwl] = [ 0 0 1u $vcor ]
alter @ven[pwl] = [ 0 0 2u 0 2.01u $vcor ]
tran 20n 40u 0 20n uic
let last = length(time) - 1
let vsw_minus_v = v(vh)[last] - v(vl)[last]
let i0_minus_ua = 1e6 * i(vis)[last]
echo "vsw_minus_v = $&vsw_minus_v"
echo "i0_minus_ua = $&i0_minus_ua"
reset
option temp = $tplus
alter @vdd[pwl] = [ 0 0 1u $vsup ]
alter @vcore[pwl] = [ 0 0 1u $vcor ]
alter @ven[pwl] = [ 0 0 2u 0 2.01u $vcor ]
tran 20n 40u 0 20n uic
let last = length(time) - 1
let vsw_plus_v = v(vh)[last] - v(vl)[last]
let i0_plus_ua = 1e6 * i(vis)[last]
echo "vsw_plus_v = $&vsw_plus_v"
echo "i0_plus_ua = $&i0_plus_ua"
.endc
.end
