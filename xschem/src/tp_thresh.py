"""tp_thresh: threshold generator: vh = 2 Vbe, vl = Vbe (device table for tools/schgen.py, which draws xschem/tp_thresh.sch and .sym)."""

from schgen import cmim, npn, rhigh, nmos as N, pmos as P  # noqa: F401

CELL = 'tp_thresh'
ABOUT = 'threshold generator: vh = 2 Vbe, vl = Vbe'
PORTS = [('VDD', 'inout'), ('VSS', 'inout'), ('EN', 'in'), ('ENB', 'in'), ('pg', 'in'), ('pc', 'in'), ('vh', 'out'), ('vl', 'out')]
UNUSED = {'EN': 'ENB alone opens every branch; EN is kept so that every analog cell has the same enable ports'}
NOTES = [
    'tp_thresh: one PTAT unit copy into two stacked npn13G2 diodes: vh = 2 Vbe, vl = Vbe. EN is not used: ENB alone opens the branch.',
]
DEVICES = [
    P('MPu', 'a1', 'pg', 'VDD', '2u', '10u',
      'PTAT unit on pg: I0 into the diodes'),
    P('MPc', 'a2', 'pc', 'a1', '2u', '2u',
      'cascode on pc: vh independent of VDD'),
    P('MPe', 'vh', 'ENB', 'a2', '1u', '0.45u',
      'enable'),
    npn('Q1', 'vh', 'vh', 'vl',
        'upper diode: vh - vl = Vbe'),
    npn('Q2', 'vl', 'vl', 'VSS',
        'lower diode: vl = Vbe'),
    cmim('Cvh', 'vh', 'VSS', '12.9u', '12.9u',
         '0.25 pF: vh up before the boosted first charge of vc'),
    cmim('Cvl', 'vl', 'VSS', '12.9u', '12.9u',
         '0.25 pF decoupling of vl'),
    N('MNh', 'vh', 'ENB', 'VSS', '0.3u', '0.45u',
      'power-down: vh to VSS'),
    N('MNl', 'vl', 'ENB', 'VSS', '0.3u', '0.45u',
      'power-down: vl to VSS'),
]
