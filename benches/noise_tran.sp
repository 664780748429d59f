* noise_tran: the running sensor with seeded noise on the comparator's input, the thresholds and the ramp current
* The sensor wired as netlist/tareperiod.spice wires it, plus four sources that read noise.txt,
* a seeded record shaped to the noise bench's spectra (tools/noise_tran.py writes it and the
* header with tstop and tmax). The supplies ramp in 0.5 us from 0 V (uic) and en_lv rises at
* 1 us, as tp_ctrl raises it; the post counts 64 periods of osc_lv from its first rise after
* 640 clocks of settling.
Vdd   vdd   0 pwl(0 0 0.5u {vdd})
Vcore vcore 0 pwl(0 0 0.5u {vdd_core})
Ven   en_lv 0 pwl(0 0 1u 0 1.001u {vdd_core})
Xlvl  vdd 0 vcore en_lv up EN ENB osc_lv tp_lvl
Xcore vdd 0 EN ENB pg pg pc tp_core
Xsu   vdd 0 EN ENB pg pc tp_startup
Xmir  vdd 0 EN ENB pg pc up upb vc tp_mirror
Xth   vdd 0 EN ENB pg pc vhq vlq tp_thresh
Xcmp  vdd 0 EN ENB pg pc vcn vh vl up upb tp_comp
Xw    0 pg pc vc vh vl EN ENB tp_wires
Cosc  osc_lv 0 10f
* columns of noise.txt: comparator input (V), vh, vl (V), the currents' mean and half
* difference (nA)
Anz   %vd([ncmp 0 nh 0 nl 0 nm 0 nd 0]) nzfile
.model nzfile filesource (file="noise.txt" amploffset=[0 0 0 0 0] amplscale=[1 1 1 1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
* the comparator's input-referred noise, in series with its vc input
Encmp vcn vc ncmp 0 1
* the thresholds' noise, between tp_thresh and the comparator
Enh   vh vhq nh 0 1
Enl   vl vlq nl 0 1
* into vc: the mean with the sign of the phase (up high: the source charges, else the sink
* discharges), the half difference alike in both
Bni   0 vc i = 1e-9 * ((2 * v(up) / {vdd} - 1) * v(nm) + v(nd))
Vts   ts 0 {tstop}
Vtm   tm 0 {tmax}
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1
let tstop = @vts[dc]
let tmax = @vtm[dc]
set tstop = $&tstop
set tmax = $&tmax
tran 1n $tstop 0 $tmax uic
let osc = v(osc_lv)
set wr_singlescale
set wr_vecnames
wrdata osc.txt osc
.endc
.end
