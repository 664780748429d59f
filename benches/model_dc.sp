* model_dc: the sensor with the steering held, at one temperature
* Run by tools/model_bench.py, which puts the corner's header, the cells, netlist/tareperiod.spice
* and the .param lines vlo, vmid, vhi (the swing's estimated ends, widened) before this deck.
* en_lv rises at 2 us. Then, with vc held: the source with the first-charge boost at vmid (2 to
* 8 us), the sink at vmid (boost cleared, 9 us), the sink at vlo and vhi (10, 11 us), the
* source at vlo, vmid and vhi (12, 13, 14 us), and power-down (en_lv low from 14 us, 16 us).
Vdd   vdd   0 pwl(0 0 0.5u 0 1.5u {vdd})
Vcore vcore 0 pwl(0 0 0.5u 0 1.5u {vdd_core})
Ven   en_lv 0 pwl(0 0 2u 0 2.01u {vdd_core} 14u {vdd_core} 14.01u 0)
Xlvl  vdd 0 vcore en_lv upc EN ENB osc_lv tp_lvl
Xcore vdd 0 EN ENB pg pg pc tp_core
Xsu   vdd 0 EN ENB pg pc tp_startup
Xmir  vdd 0 EN ENB pg pc up upb vc tp_mirror
Xth   vdd 0 EN ENB pg pc vh vl tp_thresh
Xcmp  vdd 0 EN ENB pg pc vc vh vl upc upbc tp_comp
Xw    0 pg pc vc vh vl EN ENB tp_wires
Cosc  osc_lv 0 10f
* vc held: vmid, vmid, vlo, vhi, vlo, vmid, vhi
Vvc   vc 0 pwl(0 {vmid} 9u {vmid} 9.02u {vlo} 10u {vlo} 10.02u {vhi} 11u {vhi} 11.02u {vlo}
+ 12u {vlo} 12.02u {vmid} 13u {vmid} 13.02u {vhi})
* steering held: source on, sink on (8 to 11 us), source on
Vup   up  0 pwl(0 0 0.5u 0 1.5u {vdd} 8u {vdd} 8.02u 0 11u 0 11.02u {vdd})
Vupb  upb 0 pwl(0 0 8u 0 8.02u {vdd} 11u {vdd} 11.02u 0)
.control
set num_threads=1
save vh vl i(vvc) i(vdd) @n.xcore.xr1.nr1[ibody]
tran 5n 16u 0 10n uic
* ibody reads negative for a current from nb into nq
let i0 = -@n.xcore.xr1.nr1[ibody]
let ivc = i(vvc)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata model_dc.txt i0 ivc idd vh vl
.endc
.end
