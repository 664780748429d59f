"""tp_comp: the continuous-time comparator and its threshold switches (device table for tools/schgen.py, which draws xschem/tp_comp.sch and .sym)."""

from schgen import cmim, nmos as N, pmos as P  # noqa: F401


CELL = "tp_comp"
ABOUT = "comparator with threshold switches"
NT = 5
DEVICES = []
DEVICES += [P('MPen', 'pce', 'ENB', 'pc', '0.5u', '0.45u', 'gate-path pass pc -> pce while enabled; carries no DC, so no drop in the units'),
     P('MPoff', 'pce', 'EN', 'VDD', '0.5u', '0.45u', 'EN low: local cascode gates to VDD, every unit copy off')]
for k in range(NT):
    DEVICES += [P(f'MPut{k}', f'xt{k}', 'pg', 'VDD', '2u', '10u', f'tail unit {k+1}/5: project PTAT unit; 5 I0 (5 uA tt, 11 uA fast) sets gm and speed'),
     P(f'MPct{k}', 'cs', 'pce', f'xt{k}', '2u', '2u', 'tail cascode: project unit size; keeps gm (and td) independent of VDD')]
DEVICES += [P('MPub', 'xb', 'pg', 'VDD', '2u', '10u', 'vbn bias: one PTAT unit'),
     P('MPcb', 'vbn', 'pce', 'xb', '2u', '2u', 'vbn bias: unit cascode'),
     N('MNb1', 'vbn', 'vbn', 'nb1', '1u', '1u', 'vbn = 2 Vgs (~1.5 V): VSS-referenced gate for the NMOS cascodes'),
     N('MNb2', 'nb1', 'nb1', 'VSS', '1u', '1u', 'vbn stack, lower diode'),
     N('MNvb', 'vbn', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: vbn to VSS')]
DEVICES += [P('MP1', 'a', 'vc', 'cs', '12u', '0.5u', 'input pair (vc): wide, short, near weak inversion for gm (12/V at fast); bulk to source: headroom at 1.61 V, slow', b='cs'),
     P('MP2', 'b', 'vth', 'cs', '12u', '0.5u', 'input pair (threshold side), matches MP1; its gate charge is the vh/vl kick', b='cs'),
     N('MN1', 'a', 'a', 'VSS', '1u', '0.5u', 'diode load: VSS-referenced, symmetric, so no VDD-dependent offset'),
     N('MN2', 'b', 'b', 'VSS', '1u', '0.5u', 'diode load, matches MN1'),
     N('MN1x', 'a', 'b', 'VSS', '0.75u', '0.5u', 'cross-coupled: alpha = 0.75 < 1, gain x4 with no hysteresis'),
     N('MN2x', 'b', 'a', 'VSS', '0.75u', '0.5u', 'cross-coupled, alpha = 0.75'),
     N('MN6', 'x6', 'a', 'VSS', '1u', '0.5u', '1:1 copy of the a diode current'),
     N('MN6c', 'p', 'vbn', 'x6', '1u', '0.45u', 'NMOS cascode: copy independent of VDD (p follows VDD)'),
     P('MP6', 'y6', 'p', 'VDD', '1u', '0.5u', 'PMOS mirror diode; small for little capacitance on p'),
     P('MP6c', 'p', 'pce', 'y6', '1u', '0.45u', 'PMOS cascode (gate pce), matches MP7c'),
     P('MP7', 'y7', 'p', 'VDD', '1u', '0.5u', 'I(a) copy into r'),
     P('MP7c', 'r', 'pce', 'y7', '1u', '0.45u', 'cascode: the r current balance does not move with VDD'),
     N('MN7', 'r', 'b', 'VSS', '1u', '0.5u', 'I(b) copy out of r; Vds = r, VSS-referenced'),
     P('MP8', 'u', 'p', 'VDD', '1u', '0.5u', 'I(a) copy into u; Vsd = VDD - u, VDD-referenced'),
     N('MN8', 'x8', 'b', 'VSS', '1u', '0.5u', 'I(b) copy out of u'),
     N('MN8c', 'u', 'vbn', 'x8', '1u', '0.45u', 'NMOS cascode: the u current balance does not move with VDD'),
     N('MNcr', 'r', 'r', 'VSS', '0.3u', '1u', 'clamp: r high level ~1.2 V above VSS, far above the MN5 trip, VDD-independent'),
     P('MPcu', 'u', 'u', 'VDD', '0.3u', '1u', 'clamp: u low level ~1.5 V below VDD, VDD-referenced'),
     N('MNa', 'a', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: a to VSS'),
     N('MNb', 'b', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: b to VSS'),
     P('MPp', 'p', 'EN', 'VDD', '0.3u', '0.45u', 'power-down: p to VDD'),
     N('MNr', 'r', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: r to VSS'),
     P('MPu', 'u', 'EN', 'VDD', '0.3u', '0.45u', 'power-down: u to VDD'),
     N('MN5', 'o3', 'r', 'VSS', '1u', '0.45u', 'push-pull pull-down; gate swing 0..1.2 V VSS-referenced: fast o3 edge, no static current'),
     P('MP5', 'o3', 'u', 'VDD', '1u', '0.45u', 'push-pull pull-up; gate swing VDD..VDD-1.5 V, VDD-referenced'),
     P('MPo3', 'o3', 'EN', 'VDD', '0.3u', '0.45u', 'power-down: o3 to VDD, so up is low'),
     N('MNi1', 'n1', 'o3', 'VSS', '1u', '0.45u', 'INV1: small gate on o3'),
     P('MPi1', 'n1', 'o3', 'VDD', '2u', '0.45u', 'INV1'),
     N('MNi2', 'n2', 'n1', 'VSS', '1u', '0.45u', 'INV2'),
     P('MPi2', 'n2', 'n1', 'VDD', '2u', '0.45u', 'INV2'),
     N('MNi3', 'up', 'n2', 'VSS', '2u', '0.45u', 'INV3 drives up (~25 fF: 4 mirror switch gates + tp_lvl)'),
     P('MPi3', 'up', 'n2', 'VDD', '4u', '0.45u', 'INV3'),
     N('MNi4', 'upb', 'n1', 'VSS', '2u', '0.45u', 'INV4 drives upb (~20 fF)'),
     P('MPi4', 'upb', 'n1', 'VDD', '4u', '0.45u', 'INV4'),
     N('MNsh', 'vth', 'n1', 'vh', '0.5u', '0.45u', 'vth = vh while up = 1; gate at VDD passes 1.51 V; small: little kick'),
     N('MNsl', 'vth', 'n2', 'vl', '0.5u', '0.45u', 'vth = vl while up = 0 (and while EN is low)')]
PORTS = [('VDD', 'inout'), ('VSS', 'inout'), ('EN', 'in'), ('ENB', 'in'), ('pg', 'in'), ('pc', 'in'),
      ('vc', 'in'), ('vh', 'in'), ('vl', 'in'), ('up', 'out'), ('upb', 'out')]
NOTES = ['tp_comp: continuous-time comparator; up = 1 while vc < vth; vth = vh while up = 1, vl while up = 0 (the threshold switch is the only hysteresis).',
      'Chain: PMOS pair (5 PTAT units) -> NMOS diode + cross-coupled loads (a, b) -> cascoded copies -> r (VSS-referenced) and u (VDD-referenced)',
      'high-gain nodes with clamps -> push-pull MN5/MP5 -> o3 -> inverters. Every slow node swings between levels referred to the rail of its trip device,',
      'so td does not follow VDD; the only rail-to-rail node (o3) is driven hard. EN low: every branch off, up = 0, upb = VDD, vth = vl.',
      'Loads: 6 unit gates on pg, 6 cascode gates on pce (one gate-path switch on pc).']
