"""tp_opamp: two-stage Miller opamp, PTAT-biased (device table for tools/schgen.py)."""

from schgen import cmim, npn, rhigh, nmos as N, pmos as P  # noqa: F401

CELL = 'tp_opamp'
ABOUT = 'two-stage Miller opamp, PTAT-biased'
PORTS = [('VDD', 'inout'), ('VSS', 'inout'), ('EN', 'in'), ('ENB', 'in'), ('pg', 'in'), ('pc', 'in'), ('inp', 'in'), ('inn', 'in'), ('out', 'out')]
NOTES = [
    'tp_opamp: two-stage Miller opamp, PMOS input pair, NMOS CS second stage. EN low: out to VDD, v1 and d1 to VSS.',
    'Input offset about 0.75 mV sigma: a wide pair near weak inversion (gm/Id 18 at tt) over a long mirror (gm/Id 8), so the mirror counts at half its Vt spread.',
    'Second-stage load: four PTAT-sized PMOS diodes on out. Their Vsg is referred to VDD like the units on pg, so out follows VDD with no input-referred error.',
    'Start-up clamp MNk0-MNk2: while the core is dead pc sits at VDD and the clamp holds v1 near VDD - 2 Vt, so the injector edge on out cannot drive v1 below VSS through Cc.',
    'Once pc has settled (VDD - 1.2 to 1.6 V) the clamp is off by more than 0.5 V at every corner and leaks a few pA into v1.',
]
DEVICES = []
for k in (1, 2):
    DEVICES += [
        P(f'MPut{k}', f'xt{k}', 'pg', 'VDD', '2u', '10u', f'tail PTAT unit {k} of 2: tail 2 I0'),
        P(f'MPct{k}', 'tail', 'pc', f'xt{k}', '2u', '2u', 'tail cascode'),
    ]
DEVICES += [
    P('M1', 'd1', 'inn', 'tail', '60u', '4u',
      '60u/4u input (inn = node A), 0.4 mV pair sigma; bulk to tail bootstraps its gate charge off node B', b='tail'),
    P('M2', 'v1', 'inp', 'tail', '60u', '4u', 'input on node B, matches M1', b='tail'),
    N('M3', 'd1', 'd1', 'VSS', '6u', '10u',
      '6u/10u mirror diode at I0: low gm/Id and 60 um2; d1 leaves M1 0.12 V of Vds at fast'),
    N('M4', 'v1', 'd1', 'VSS', '6u', '10u', 'mirror output'),
    N('M5', 'out', 'v1', 'VSS', '10u', '4u',
      '10u/4u at 4 I0: the Vgs of M4, short for little charge on v1'),
]
for k in range(1, 5):
    DEVICES += [P(f'MPul{k}', 'out', 'out', 'VDD', '2u', '10u', f'second-stage load diode {k} of 4, PTAT unit size')]
DEVICES += [
    cmim('Cc', 'out', 'z', '20u', '20u', 'Miller cap 0.6 pF: PM 73 to 86 deg, UGF 0.55 to 1.0 MHz'),
    rhigh('Rz', 'z', 'v1', '0.5u', '50u', 'nulling resistor 148 kohm: LHP zero near the output pole'),
    N('MNk0', 'VDD', 'EN', 'k0', '1u', '0.45u', 'clamp supply, open while EN low'),
    N('MNk1', 'k0', 'pc', 'k1', '0.5u', '1u', 'clamp follower on pc'),
    N('MNk2', 'k1', 'k1', 'v1', '0.5u', '1u', 'clamp diode: second Vt below pc'),
    P('MPen', 'out', 'EN', 'VDD', '1u', '0.45u', 'EN low: out to VDD'),
    N('MNen1', 'v1', 'ENB', 'VSS', '0.5u', '0.45u', 'EN low: v1 to VSS'),
    N('MNen2', 'd1', 'ENB', 'VSS', '0.5u', '0.45u', 'EN low: d1 to VSS'),
]
