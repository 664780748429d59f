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
      'PTAT unit, the project unit on pg: I0 into the diode stack'),
    P('MPc', 'a2', 'pc', 'a1', '2u', '2u',
      'cascode unit on pc: I0 and vh independent of VDD'),
    P('MPe', 'vh', 'ENB', 'a2', '1u', '0.45u',
      'enable: opens the branch while EN low'),
    npn('Q1', 'vh', 'vh', 'vl',
        'upper diode unit, Nx=1: vh - vl = Vbe'),
    npn('Q2', 'vl', 'vl', 'VSS',
        'lower diode unit, Nx=1: vl = Vbe'),
    cmim('Cvh', 'vh', 'VSS', '12.9u', '12.9u',
         '0.25 pF decoupling of vh; 2 Cvh + Cvl = 0.75 pF <= CT/2'),
    cmim('Cvl', 'vl', 'VSS', '12.9u', '12.9u',
         '0.25 pF decoupling of vl'),
    N('MNh', 'vh', 'ENB', 'VSS', '0.3u', '0.45u',
      'power-down: vh to VSS; minimum size for small leakage'),
    N('MNl', 'vl', 'ENB', 'VSS', '0.3u', '0.45u',
      'power-down: vl to VSS'),
]
