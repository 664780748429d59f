"""tp_opamp: two-stage Miller opamp, PTAT-biased (device table for tools/schgen.py, which draws xschem/tp_opamp.sch and .sym)."""

from schgen import cmim, npn, rhigh, nmos as N, pmos as P  # noqa: F401

CELL = 'tp_opamp'
ABOUT = 'two-stage Miller opamp, PTAT-biased'
PORTS = [('VDD', 'inout'), ('VSS', 'inout'), ('EN', 'in'), ('ENB', 'in'), ('pg', 'in'), ('pc', 'in'), ('inp', 'in'), ('inn', 'in'), ('out', 'out')]
NOTES = [
    'tp_opamp: two-stage Miller opamp, PMOS input pair, NMOS CS second stage. EN low: out to VDD, v1 and d1 to VSS.',
    'Second-stage load: two PTAT units on pg/pc. In the closed loop pg = out, so this load is a diode (conductance 2 gm_u) and the second stage gain is only gm5/(2 gm_u) ~ 5.',
    'Kept on purpose: no PTAT-derived bias avoids it (any copy of I0 follows pg); its Vsg is referred to VDD like the units, so out follows VDD with no input-referred error',
    '(closed-loop PSRR 98-102 dB), and the loop gain is A1 x gm5 R / 2 = 83-92 dB (loop_core). Standalone gain with a fixed pg: 98-102 dB.',
]
DEVICES = [
    P('MPut1', 'xt1', 'pg', 'VDD', '2u', '10u',
      'tail: PTAT unit 1 of 1 (tail 1 I0 = 1 uA at tt)'),
    P('MPct1', 'tail', 'pc', 'xt1', '2u', '2u',
      'tail cascode 2u/2u: tail current independent of VDD'),
    P('M1', 'd1', 'inn', 'tail', '4u', '4u',
      '4u/4u input (inn = node A); bulk to source: no VDD-dependent body effect, more headroom at 0.45 V input', b='tail'),
    P('M2', 'v1', 'inp', 'tail', '4u', '4u',
      '4u/4u input (inp = node B); gate area kept small for C(B) <= 0.1 pF (DR-3)', b='tail'),
    N('M3', 'd1', 'd1', 'VSS', '1u', '4u',
      '1u/4u mirror diode at I0/2 (half the tail), long for first-stage gain'),
    N('M4', 'v1', 'd1', 'VSS', '1u', '4u',
      '1u/4u mirror output'),
    N('M5', 'out', 'v1', 'VSS', '4u', '4u',
      '4u/4u: 4x the W/L of M4 at 4x its current (2 I0): v1 = Vgs(M3), no systematic offset'),
    P('MPul1', 'xl1', 'pg', 'VDD', '2u', '10u',
      'second-stage load, PTAT unit 1 of 2; gate on pg (see the note on the load)'),
    P('MPcl1', 'out', 'pc', 'xl1', '2u', '2u',
      'load cascode 2u/2u'),
    P('MPul2', 'xl2', 'pg', 'VDD', '2u', '10u',
      'second-stage load, PTAT unit 2 of 2; gate on pg (see the note on the load)'),
    P('MPcl2', 'out', 'pc', 'xl2', '2u', '2u',
      'load cascode 2u/2u'),
    cmim('Cc', 'out', 'z', '8u', '8u',
         'Miller cap 8ux8u cap_cmim = 96 fF (1.5 fF/um2): loop UGF 1.2 MHz at slow (<= 1.5), small so the opamp slews fast at low I0 (start-up <= 3 us)'),
    rhigh('Rz', 'z', 'v1', '0.5u', '100u',
          'nulling resistor rhigh w=0.5u l=100u = 1360 x 100/0.46 = 296 kohm ~ (1 + CL/Cc)/gm5: LHP zero near the output pole (pg load 1.4 pF); PM 63-64 deg'),
    P('MPen', 'out', 'EN', 'VDD', '1u', '0.45u',
      'EN low: out (= pg) to VDD, every PTAT unit off'),
    N('MNen1', 'v1', 'ENB', 'VSS', '0.5u', '0.45u',
      'EN low: v1 to VSS, M5 off'),
    N('MNen2', 'd1', 'ENB', 'VSS', '0.5u', '0.45u',
      'EN low: mirror gate d1 to VSS'),
]
