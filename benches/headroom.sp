* headroom: Vds - Vdsat of the opamp's and the comparator's input pairs
* The core, the thresholds and the comparator, with vc replaced by a slow triangle: up from
* 0 V past vh, then down past vl, 0.1 V/us, so that each trip is nearly static. Newton finds no
* operating point of this circuit when cold at some corners, so it starts from 0 V with the
* supplies ramped. PSP's vsat is Vds - Vdsat, a magnitude for either type; the comparator's
* pair is read 10 mV before each trip, balanced and not yet regenerating. Devices are probed by name, so
* the bench runs on the schematic (--schematic).
Vdd   vdd   0 pwl(0 0 1u 0 2u {vdd})
Vcore vcore 0 pwl(0 0 1u 0 2u {vdd_core})
Ven   en_lv 0 pwl(0 0 3u 0 3.01u {vdd_core})
Xlvl  vdd 0 vcore en_lv upc EN ENB oscx tp_lvl
Xcore vdd 0 EN ENB pg pg pc tp_core
Xsu   vdd 0 EN ENB pg pc tp_startup
Xth   vdd 0 EN ENB pg pc vh vl tp_thresh
Vin   vcin 0 pwl(0 0 25u 0 45u 2 65u 0)
Xcmp  vdd 0 EN ENB pg pc vcin vh vl up upb tp_comp
.control
set num_threads=1
save v(vcin) v(vh) v(vl) v(up) @n.xcore.xr1.nr1[ibody]
+ @n.xcore.xop.xm1.nsg13_hv_pmos[vsat] @n.xcore.xop.xm2.nsg13_hv_pmos[vsat]
+ @n.xcmp.xmp1.nsg13_hv_pmos[vsat] @n.xcmp.xmp2.nsg13_hv_pmos[vsat]
tran 10n 65u 0 20n uic
let vmid = @vdd[pwl][5] / 2
let i0 = -1e6 * @n.xcore.xr1.nr1[ibody]
let op1 = 1e3 * @n.xcore.xop.xm1.nsg13_hv_pmos[vsat]
let op2 = 1e3 * @n.xcore.xop.xm2.nsg13_hv_pmos[vsat]
let cmp1 = 1e3 * @n.xcmp.xmp1.nsg13_hv_pmos[vsat]
let cmp2 = 1e3 * @n.xcmp.xmp2.nsg13_hv_pmos[vsat]
let cmpmin = min(cmp1, cmp2)
meas tran i0_core_ua find i0 at=24u
meas tran op1_mv find op1 at=24u
meas tran op2_mv find op2 at=24u
meas tran t_vh when v(up)=vmid fall=1 td=25u
meas tran t_vl when v(up)=vmid rise=1 td=45u
meas tran vc_vh find v(vcin) at=t_vh
meas tran vc_vl find v(vcin) at=t_vl
let t_vh_before = t_vh - 0.1u
let t_vl_before = t_vl - 0.1u
meas tran cmp1_vh_mv find cmp1 at=t_vh_before
meas tran cmp2_vh_mv find cmp2 at=t_vh_before
meas tran cmp1_vl_mv find cmp1 at=t_vl_before
meas tran cmp2_vl_mv find cmp2 at=t_vl_before
let op_pair_mv = min(op1_mv, op2_mv)
let cmp_pair_vh_mv = min(cmp1_vh_mv, cmp2_vh_mv)
let cmp_pair_vl_mv = min(cmp1_vl_mv, cmp2_vl_mv)
echo "op_pair_mv = $&op_pair_mv"
echo "cmp_pair_vh_mv = $&cmp_pair_vh_mv"
echo "cmp_pair_vl_mv = $&cmp_pair_vl_mv"
.endc
.end
