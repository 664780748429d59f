"""tp_startup: start-up injector on pg (device table for tools/schgen.py, which draws xschem/tp_startup.sch and .sym)."""

from schgen import cmim, npn, rhigh, nmos as N, pmos as P  # noqa: F401

CELL = 'tp_startup'
ABOUT = 'start-up injector on pg'
PORTS = [('VDD', 'inout'), ('VSS', 'inout'), ('EN', 'in'), ('ENB', 'in'), ('pg', 'inout'), ('pc', 'in')]
UNUSED = {'EN': 'the injector is gated by ENB alone; EN is kept so that every analog cell has the same enable ports'}
NOTES = [
    'tp_startup: senses zero PTAT current (a double copy against a weak pull-down) and pulls pg down through a long NMOS until the core runs.',
    'EN low: sen reset to VSS, no current.',
]
DEVICES = [
    P('MPus', 'sen', 'pg', 'VDD', '4u', '10u',
      'sense copy 4u/10u on pg (two units: 2 I0), no cascode: it conducts as soon as pg falls, before pc exists, so the injector lets go early. '
      'Two units, not one: the pull-down grows with VDD (its gate is pc = VDD - 1.5 V at slow); with one unit it reached the copy at slow and 3.6 V '
      'and the injector fired every microsecond (design failures)'),
    N('MNpd1', 'sen', 'pc', 'VSS', '0.45u', '100u',
      'weak pull-down 0.45u/100u, gate on pc: running it sinks 0.1 uA (tt) to ~0.4 uA (slow, 3.6 V), below the copy (2 I0 >= 1.06 uA); '
      'with the core dead pc sits near VDD and it sinks >1 uA, so sen falls. No EN edge couples into sen through it'),
    N('MNrst', 'sen', 'ENB', 'VSS', '0.5u', '0.45u',
      'EN low: sen reset to VSS (re-arms in ns)'),
    P('MPi1', 'ya', 'ENB', 'VDD', '0.5u', '1u',
      'NOR(sen, ENB) pull-up, EN leg'),
    P('MPi2', 'inj', 'sen', 'ya', '0.5u', '1u',
      'NOR pull-up, sen leg'),
    N('MNi1', 'inj', 'sen', 'VSS', '0.5u', '1u',
      'NOR pull-down, sen leg'),
    N('MNi2', 'inj', 'ENB', 'VSS', '0.5u', '0.45u',
      'NOR pull-down, ENB leg: no injection while EN low'),
    N('MNinj', 'pg', 'inj', 'VSS', '0.45u', '20u',
      '0.45u/20u injector: long channel limits the pull-down on pg to ~7 uA and its off leakage (< 1 pA at fast, 125 C)'),
]
