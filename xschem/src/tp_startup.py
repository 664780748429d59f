"""tp_startup: start-up injector on pg (device table for tools/schgen.py)."""

from schgen import cmim, npn, rhigh, nmos as N, pmos as P  # noqa: F401

CELL = 'tp_startup'
ABOUT = 'start-up injector on pg, with hysteresis'
PORTS = [('VDD', 'inout'), ('VSS', 'inout'), ('EN', 'in'), ('ENB', 'in'), ('pg', 'inout'), ('pc', 'in')]
UNUSED = {'EN': 'the injector is gated by ENB alone; EN is kept so that every analog cell has the same enable ports'}
NOTES = [
    'tp_startup: a two-unit copy on pg against a weak pull-down senses zero PTAT current; the NOR then pulls pg down through a long NMOS until the core runs.',
    'Hysteresis: MNhy adds to the pull-down while inj is high, so the release needs about twice the current that a running core must keep.',
    'The weak pull-down has its gate on pc, whose level follows VDD; at slow and 3.6 V it still sinks under a third of the copy of a core with I0 30 % low.',
    'EN low: sen reset to VSS, inj low, no current.',
]
DEVICES = [
    P('MPus', 'sen', 'pg', 'VDD', '4u', '10u',
      'sense copy, two units without cascode: conducts as soon as pg falls, before pc exists'),
    N('MNpd1', 'sen', 'pc', 'npd', '0.45u', '100u', 'weak pull-down, upper half of 0.45u/200u'),
    N('MNpd2', 'npd', 'pc', 'VSS', '0.45u', '100u', 'weak pull-down, lower half'),
    N('MNhy', 'sen', 'inj', 'VSS', '0.45u', '100u', 'hysteresis: pull-down while injecting'),
    N('MNrst', 'sen', 'ENB', 'VSS', '0.5u', '0.45u', 'EN low: sen to VSS, re-arms in ns'),
    P('MPi1', 'ya', 'ENB', 'VDD', '0.5u', '1u', 'NOR pull-up, ENB leg'),
    P('MPi2', 'inj', 'sen', 'ya', '0.5u', '1u', 'NOR pull-up, sen leg'),
    N('MNi1', 'inj', 'sen', 'VSS', '0.5u', '1u', 'NOR pull-down, sen leg'),
    N('MNi2', 'inj', 'ENB', 'VSS', '0.5u', '0.45u', 'NOR pull-down, ENB leg: nothing injected while EN low'),
    N('MNinj', 'pg', 'inj', 'VSS', '0.45u', '40u',
      'injector 0.45u/40u: about 3 uA on pg, gentle enough not to overdrive the core; pA off leakage at fast'),
]
