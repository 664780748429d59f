"""tp_comp: the continuous-time comparator and its threshold switches (device table for tools/schgen.py, which draws xschem/tp_comp.sch and .sym)."""

from schgen import cmim, rhigh, nmos as N, pmos as P  # noqa: F401


CELL = "tp_comp"
ABOUT = "comparator with threshold switches"
NT = 5
DEVICES = []

# TAIL AND CASCODE BIAS
for k in range(NT):
    DEVICES += [P(f'MPut{k}', f'xt{k}', 'pg', 'VDD', '2u', '10u', f'tail unit {k+1} of 5: 5 I0 for gm'),
     P(f'MPct{k}', 'cs', 'pc', f'xt{k}', '2u', '2u', 'tail cascode: td independent of VDD')]
DEVICES += [P('MPub', 'xb', 'pg', 'VDD', '2u', '10u', 'vbn bias: one PTAT unit'),
     P('MPcb', 'vbn', 'pc', 'xb', '2u', '2u', 'vbn bias: unit cascode'),
     N('MNb1', 'vbn', 'vbn', 'nb1', '1u', '1u', 'vbn = 2 Vgs, VSS-referenced'),
     N('MNb2', 'nb1', 'nb1', 'VSS', '1u', '1u', 'vbn stack, lower diode'),
     N('MNvb', 'vbn', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: vbn to VSS')]

# INPUT STAGE AND GAIN NODES
DEVICES += [P('MP1', 'a', 'vc', 'cs', '12u', '0.5u', 'input pair: near weak inversion for gm; bulk to source for headroom', b='cs'),
     P('MP2', 'b', 'vth', 'cs', '12u', '0.5u', 'input pair, matches MP1', b='cs'),
     N('MN1', 'a', 'a', 'VSS', '1u', '0.5u', 'diode load, VSS-referenced'),
     N('MN2', 'b', 'b', 'VSS', '1u', '0.5u', 'diode load, matches MN1'),
     N('MN1x', 'a', 'b', 'VSS', '0.75u', '0.5u', 'cross-coupled, alpha 0.75: gain x4, no hysteresis'),
     N('MN2x', 'b', 'a', 'VSS', '0.75u', '0.5u', 'cross-coupled, alpha 0.75'),
     N('MN6', 'x6', 'a', 'VSS', '1u', '0.5u', '1:1 copy of I(a)'),
     N('MN6c', 'p', 'vbn', 'x6', '1u', '0.45u', 'cascode: copy independent of VDD'),
     P('MP6', 'y6', 'p', 'VDD', '1u', '0.5u', 'mirror diode; small for little capacitance on p'),
     P('MP6c', 'p', 'pc', 'y6', '1u', '0.45u', 'cascode, matches MP7c'),
     P('MP7', 'y7', 'p', 'VDD', '1u', '0.5u', 'I(a) copy into r'),
     P('MP7c', 'r', 'pc', 'y7', '1u', '0.45u', 'cascode: r balance independent of VDD'),
     N('MN7', 'r', 'b', 'VSS', '1u', '0.5u', 'I(b) copy out of r'),
     P('MP8', 'u', 'p', 'VDD', '1u', '0.5u', 'I(a) copy into u'),
     N('MN8', 'x8', 'b', 'VSS', '1u', '0.5u', 'I(b) copy out of u'),
     N('MN8c', 'u', 'vbn', 'x8', '1u', '0.45u', 'cascode: u balance independent of VDD'),
     N('MNcr', 'r', 'r', 'VSS', '0.3u', '1u', 'clamp: r high level ~1.2 V above VSS'),
     P('MPcu', 'u', 'u', 'VDD', '0.3u', '1u', 'clamp: u low level ~1.5 V below VDD'),
     N('MNa', 'a', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: a to VSS'),
     N('MNb', 'b', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: b to VSS'),
     P('MPp', 'p', 'EN', 'VDD', '0.3u', '0.45u', 'power-down: p to VDD'),
     N('MNr', 'r', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: r to VSS'),
     P('MPu', 'u', 'EN', 'VDD', '0.3u', '0.45u', 'power-down: u to VDD')]

# OUTPUT STAGE
DEVICES += [N('MN5', 'o3', 'r', 'VSS', '1u', '0.45u', 'push-pull pull-down, gate swing VSS-referenced'),
     P('MP5', 'o3', 'u', 'VDD', '1u', '0.45u', 'push-pull pull-up, gate swing VDD-referenced'),
     P('MPo3', 'o3', 'EN', 'VDD', '0.3u', '0.45u', 'power-down: o3 to VDD, so up is low')]

# PHASES
# upb switches the vc side of both mirrors and the sink dump after an RC delay, and up switches
# the source dump from n2 gated with a longer RC copy, so the source pair breaks before it makes
# at both edges. Keep the delays resistive and the NAND sized as the inverter it replaces. At DC
# it then acts as that inverter and the enabled operating point converges, which it did not with
# gate delays.
DEVICES += [N('MNi1', 'n1', 'o3', 'VSS', '1u', '0.45u', 'INV1: small gate on o3'),
     P('MPi1', 'n1', 'o3', 'VDD', '2u', '0.45u', 'INV1'),
     N('MNi2', 'n2', 'n1', 'VSS', '2u', '0.45u', 'INV2'),
     P('MPi2', 'n2', 'n1', 'VDD', '4u', '0.45u', 'INV2'),
     rhigh('Rd1', 'n1', 'n1a', '0.5u', '8u', '24 kohm into ~40 fF of gates: upb after up at the VL crossing'),
     rhigh('Rd2', 'n1a', 'n1b', '0.5u', '8u', '24 kohm into ~20 fF: up after upb at the VH crossing'),
     N('MNi4', 'upb', 'n1a', 'VSS', '2u', '0.45u', 'upb: drives the vc switches and the sink dump'),
     P('MPi4', 'upb', 'n1a', 'VDD', '4u', '0.45u', 'INV upb'),
     N('MNi3', 'n2b', 'n1b', 'VSS', '2u', '0.45u', 'n2b: delayed copy of n2, same size'),
     P('MPi3', 'n2b', 'n1b', 'VDD', '4u', '0.45u', 'INV n2b'),
     N('MNup1', 'up', 'n2', 'xu', '8u', '0.45u', 'up = /(n2 . n2b), as a 4u/8u INV; ~30 fF'),
     N('MNup2', 'xu', 'n2b', 'VSS', '8u', '0.45u', 'NAND up'),
     P('MPup1', 'up', 'n2', 'VDD', '4u', '0.45u', 'NAND up'),
     P('MPup2', 'up', 'n2b', 'VDD', '4u', '0.45u', 'NAND up')]

# THRESHOLD SWITCHES
# gh falls with n1 through the diode MNgh but rises only once gl is low, so MNsl always turns off
# first. Rgh keeps gh equal to n1 at DC, which the operating point needs. MNdv returns the charge
# that the falling gate of MNsl takes from the floating vth, which otherwise fell 47 mV at slow
# and turned the comparator back.
DEVICES += [rhigh('Rgh', 'n1', 'gh', '0.5u', '10u', '30 kohm: gh = n1 at DC; 100 kohm lost the op'),
     N('MNgh', 'gh', 'gh', 'n1', '2u', '0.45u', 'diode: fast fall of gh'),
     P('MPgi', 'gh', 'gl', 'n1', '1u', '0.45u', 'interlock: gh to n1 once gl is low'),
     cmim('Cgh', 'gh', 'VSS', '5.8u', '5.8u', '50 fF: gh holds until MPgi'),
     N('MNl1', 'gl', 'n1', 'VSS', '2u', '0.45u', 'gl = /(n1 + n1a); strong pull-down: falls with n1'),
     N('MNl2', 'gl', 'n1a', 'VSS', '2u', '0.45u', 'NOR gl'),
     P('MPl1', 'yl', 'n1', 'VDD', '4u', '0.45u', 'NOR gl'),
     P('MPl2', 'gl', 'n1a', 'yl', '4u', '0.45u', 'NOR gl'),
     N('MNsh', 'vth', 'gh', 'vh', '0.5u', '0.45u', 'vth = vh; small for little kick'),
     N('MNsl', 'vth', 'gl', 'vl', '0.5u', '0.45u', 'vth = vl, also while EN is low'),
     N('MNgb', 'glb', 'gl', 'VSS', '0.5u', '0.45u', 'glb = /gl, for the dummy'),
     P('MPgb', 'glb', 'gl', 'VDD', '1u', '0.45u', 'INV glb'),
     N('MNdv', 'vth', 'glb', 'vth', '0.25u', '0.45u', 'dummy: half of MNsl')]

PORTS = [('VDD', 'inout'), ('VSS', 'inout'), ('EN', 'in'), ('ENB', 'in'), ('pg', 'in'), ('pc', 'in'),
      ('vc', 'in'), ('vh', 'in'), ('vl', 'in'), ('up', 'out'), ('upb', 'out')]
NOTES = ['tp_comp: continuous-time comparator. up = 1 while vc < vth. vth = vh while up = 1 and vl while up = 0, the only hysteresis.',
      'PMOS pair on 5 PTAT units, diode and cross-coupled loads, cascoded copies into r (VSS-referenced) and u (VDD-referenced),',
      'push-pull to o3, then the phases. upb switches the vc side of both mirrors and the sink dump, up the source dump, gh and gl',
      'the thresholds, each pair breaking before it makes. EN low: every branch off, pc = VDD from tp_ptat, up = 0, upb = VDD, vth = vl.']
