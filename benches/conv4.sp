* conv4: one 4-period conversion on transistors, counted by tp_ctrl in ngspice's d_cosim (Icarus)
* VDD and VDD_CORE ramp up from 0 V in 0.5 us with every node at 0 V (uic). rst_n falls at 10 ns
* and rises at 100 ns, start pulses at 2 us with len64 = 0, and tp_ctrl raises en_lv, settles
* 640 clocks, arms and counts 4 periods of osc_lv on a 32 MHz clock. tools/period.py compares the
* code with the same 4 periods measured on the waveform.
.param tclk=31.25n
Vdd   vdd   0 pwl(0 0 0.5u {vdd})
Vcore vcore 0 pwl(0 0 0.5u {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f
* the bench's 32 MHz clock, reset, start and len64, at VDD_CORE levels
Vclk   clk   0 pulse(0 {vdd_core} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vrst   rst   0 pwl(0 {vdd_core} 10n {vdd_core} 11n 0 100n 0 101n {vdd_core})
Vstart start 0 pwl(0 0 2u 0 2.001u {vdd_core} 2.1u {vdd_core} 2.101u 0)
Vlen   len   0 0
aadc [clk rst start len osc_lv] [dclk drst dstart dlen dosc] tobit
.model tobit adc_bridge in_low={vdd_core/2} in_high={vdd_core/2} rise_delay=0.1n fall_delay=0.1n
* d_cosim: one input vector and one output vector, bit 0 first (tb/tp_ctrl_cosim.sv)
actrl [dclk drst dstart dlen dosc] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 den ddone dbusy derr dcnt] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/tp_ctrl_cosim.vvp"]
adac [den ddone dbusy derr dcnt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15] [en_lv done busy err cnt b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15] toana
.model toana dac_bridge out_low=0 out_high={vdd_core} out_undef=0 t_rise=0.2n t_fall=0.2n
* the kit's resistor and capacitor corners, as a number for the control section
Vpar  par 0 {rsh_rhigh / 1360 * cap_cpara}
.include $ROOT/netlist/tareperiod.spice
.control
set num_threads=1

* WINDOW
* The slowest period at this temperature and process, from 2.75 us at 27 C on typical models,
* -0.76 %/C, R and CT at their corner, and 1.5 for mismatch; then the start at 2 us, 640 clocks
* of settling and N + 1 of those periods.
let theta = $temp
let kproc = @vpar[dc]
let tslow = 2.75u * exp(0.0076 * (27 - theta)) * kproc * 1.5
let tstop = 2u + 640 * 31.25n + 5 * tslow + 1u
echo "tslow_s = $&tslow"
echo "tstop_s = $&tstop"
set tstop = $&tstop

tran 1n $tstop 0 2n uic
let osc = v(osc_lv)
let cnt = v(cnt)
let en = v(en_lv)
let dn = v(done)
let bsy = v(busy)
set wr_singlescale
set wr_vecnames
wrdata conv4.txt osc cnt en dn bsy
* the code bits at the end, and whether done ever pulsed
let n = length(time) - 1
set n = $&n
let half = v(vcore)[$n] / 2
let code = 0
let w = 1
let k = 0
while k < 16
  let code = code + w * (v(b{$&k})[$n] gt half)
  let w = 2 * w
  let k = k + 1
end
* done after the reset (before it, the logic is undefined)
meas tran done_max max v(done) from=1u to=$tstop
let done_seen = done_max gt half
let errv = v(err)[$n] gt half
echo "code = $&code"
echo "done_seen = $&done_seen"
echo "err = $&errv"
.endc
.end
