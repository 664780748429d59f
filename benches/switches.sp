* switches: break before make of the steering and threshold switches
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vcore vcore 0 {vdd_core}
Ven   en_lv 0 pwl(0 0 2u 0 2.01u {vdd_core})
Xdut  vdd 0 vcore en_lv osc_lv tareperiod
Cosc  osc_lv 0 10f

* the corner's supply and temperature, as numbers for the control section
Vpar  par 0 {vdd}
Rpar  par 0 1meg

.include $ROOT/netlist/tareperiod.spice

.control
set num_threads=1

* TEMPERATURE AND RUN LENGTH
* A 2 ns transient from zero sets the instances' temperature (the powered-down sensor has no
* operating point). The run covers start-up and three periods at the period of that temperature.
tran 1n 2n 0 1n uic
let vsup = @vpar[dc]
let theta = @rpar[temp]
let tstop = 22u
if theta < 0
  let tstop = 36u
end
if theta > 100
  let tstop = 12u
end
let vmid = vsup / 2
set vmid = $&vmid
set tstop = $&tstop
destroy all

* SWITCH OVERDRIVES
* A switch is on while its overdrive vgs - vth is positive and off while it is negative. Both come
* from the model at the device's own terminal voltages: vgs is taken from the terminal that acts
* as the source at that instant, vth includes the body effect and DIBL there, and both are in
* the NMOS sense, so that one sign rule holds for the PMOS switches too.
save v(xdut.up)
save @n.xdut.xmir.xmps1.nsg13_hv_pmos[vgs] @n.xdut.xmir.xmps1.nsg13_hv_pmos[vth]
save @n.xdut.xmir.xmps2.nsg13_hv_pmos[vgs] @n.xdut.xmir.xmps2.nsg13_hv_pmos[vth]
save @n.xdut.xmir.xmnk1.nsg13_hv_nmos[vgs] @n.xdut.xmir.xmnk1.nsg13_hv_nmos[vth]
save @n.xdut.xmir.xmpk2.nsg13_hv_pmos[vgs] @n.xdut.xmir.xmpk2.nsg13_hv_pmos[vth]
save @n.xdut.xcmp.xmnsh.nsg13_hv_nmos[vgs] @n.xdut.xcmp.xmnsh.nsg13_hv_nmos[vth]
save @n.xdut.xcmp.xmnsl.nsg13_hv_nmos[vgs] @n.xdut.xcmp.xmnsl.nsg13_hv_nmos[vth]
tran 1n $tstop 0 2n uic

let up = v(xdut.up)
let source_vc   = @n.xdut.xmir.xmps1.nsg13_hv_pmos[vgs] - @n.xdut.xmir.xmps1.nsg13_hv_pmos[vth]
let source_dump = @n.xdut.xmir.xmps2.nsg13_hv_pmos[vgs] - @n.xdut.xmir.xmps2.nsg13_hv_pmos[vth]
let sink_vc     = @n.xdut.xmir.xmnk1.nsg13_hv_nmos[vgs] - @n.xdut.xmir.xmnk1.nsg13_hv_nmos[vth]
let sink_dump   = @n.xdut.xmir.xmpk2.nsg13_hv_pmos[vgs] - @n.xdut.xmir.xmpk2.nsg13_hv_pmos[vth]
let thresh_high = @n.xdut.xcmp.xmnsh.nsg13_hv_nmos[vgs] - @n.xdut.xcmp.xmnsh.nsg13_hv_nmos[vth]
let thresh_low  = @n.xdut.xcmp.xmnsl.nsg13_hv_nmos[vgs] - @n.xdut.xcmp.xmnsl.nsg13_hv_nmos[vth]

* EDGES
* The third fall of up (vc reaches vh) and the rise after it (vc reaches vl), in steady state.
* Each switch's crossing is the first after a window that opens 20 ns before the edge of up.
meas tran t_vh when up = $vmid fall = 3
let from = t_vh - 20n
set from = $&from
meas tran t_vl when up = $vmid rise = 1 from = $from
let from_vh = t_vh - 20n
let from_vl = t_vl - 20n
set from_vh = $&from_vh
set from_vl = $&from_vl

* VH EDGE: source to the dump, sink to vc, threshold to vl
meas tran off_source_vh when source_vc = 0 fall = 1 from = $from_vh
meas tran on_source_vh when source_dump = 0 rise = 1 from = $from_vh
meas tran off_sink_vh when sink_dump = 0 fall = 1 from = $from_vh
meas tran on_sink_vh when sink_vc = 0 rise = 1 from = $from_vh
meas tran off_thresh_vh when thresh_high = 0 fall = 1 from = $from_vh
meas tran on_thresh_vh when thresh_low = 0 rise = 1 from = $from_vh

* VL EDGE: source to vc, sink to the dump, threshold to vh
meas tran off_source_vl when source_dump = 0 fall = 1 from = $from_vl
meas tran on_source_vl when source_vc = 0 rise = 1 from = $from_vl
meas tran off_sink_vl when sink_vc = 0 fall = 1 from = $from_vl
meas tran on_sink_vl when sink_dump = 0 rise = 1 from = $from_vl
meas tran off_thresh_vl when thresh_low = 0 fall = 1 from = $from_vl
meas tran on_thresh_vl when thresh_high = 0 rise = 1 from = $from_vl

* GAPS
* Positive: the partner turns on after the switch turned off.
let gap_source_vh_ns = 1e9 * (on_source_vh - off_source_vh)
let gap_source_vl_ns = 1e9 * (on_source_vl - off_source_vl)
let gap_sink_vh_ns = 1e9 * (on_sink_vh - off_sink_vh)
let gap_sink_vl_ns = 1e9 * (on_sink_vl - off_sink_vl)
let gap_thresh_vh_ns = 1e9 * (on_thresh_vh - off_thresh_vh)
let gap_thresh_vl_ns = 1e9 * (on_thresh_vl - off_thresh_vl)
define least(a, b) (a + b - abs(a - b)) / 2
let gap_ns = least(gap_source_vh_ns, gap_source_vl_ns)
let gap_ns = least(gap_ns, least(gap_sink_vh_ns, gap_sink_vl_ns))
let gap_ns = least(gap_ns, least(gap_thresh_vh_ns, gap_thresh_vl_ns))
echo "gap_source_vh_ns = $&gap_source_vh_ns"
echo "gap_source_vl_ns = $&gap_source_vl_ns"
echo "gap_sink_vh_ns = $&gap_sink_vh_ns"
echo "gap_sink_vl_ns = $&gap_sink_vl_ns"
echo "gap_thresh_vh_ns = $&gap_thresh_vh_ns"
echo "gap_thresh_vl_ns = $&gap_thresh_vl_ns"
echo "gap_ns = $&gap_ns"
.endc
.end
