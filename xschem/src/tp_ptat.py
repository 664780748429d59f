"""tp_ptat: PTAT core with its npn arrays, resistor and 5:1 cascode mirror (device table for tools/schgen.py)."""

from schgen import Device, cmim, npn, rhigh, nmos as N, pmos as P  # noqa: F401


def npn_nx(name, c, b, e, nx, why, sub='VSS'):
    return Device(name, 'npn', {'C': c, 'B': b, 'E': e, 'S': sub}, {'nx': str(nx)}, why)


CELL = 'tp_ptat'
ABOUT = 'PTAT core: Q1 20 x Nx1, Q2 20 x Nx4, 5:1 cascode mirror (R in tp_core)'
PORTS = [('VDD', 'inout'), ('VSS', 'inout'), ('EN', 'in'), ('ENB', 'in'), ('pg', 'in'), ('pc', 'out'), ('na', 'out'), ('nb', 'out'), ('nq', 'out')]
NOTES = [
    'tp_ptat: PTAT core. I0 = UT ln(20)/R into node B, 5 I0 into node A, cascode bias pc. EN low: pc = VDD, na = nb = VSS, every branch off (pg = VDD from tp_opamp).',
    'R lies between nb and nq in tp_core, one level up, so that its current has one probe name in the schematic and the extraction.',
    'The kit draws a 10 % Is mismatch for every npn13G2 instance whatever its Nx, so Q1 and Q2 are 20 instances each: about 1 % sigma of I0 from the pair.',
    'Q2 takes Nx = 4 units rather than 80 small ones for the 1:4 emitter ratio, so that both arrays hold the same count for a common-centroid layout.',
]
NQ = 20

DEVICES = []
for k in range(1, 6):
    DEVICES += [
        P(f'MPuA{k}', f'xa{k}', 'pg', 'VDD', '2u', '10u', f'PTAT unit {k} of 5 into node A'),
        P(f'MPcA{k}', 'na', 'pc', f'xa{k}', '2u', '2u', 'unit cascode'),
    ]
DEVICES += [
    P('MPuB', 'xb', 'pg', 'VDD', '2u', '10u', 'PTAT unit into node B: I0'),
    P('MPcB', 'nb', 'pc', 'xb', '2u', '2u', 'unit cascode, the only MOS drain on node B'),
]
DEVICES += [npn(f'Q1u{k}', 'na', 'na', 'VSS', f'Q1 unit {k} of {NQ}, Nx 1') for k in range(1, NQ + 1)]
DEVICES += [npn_nx(f'Q2u{k}', 'nq', 'nq', 'VSS', 4, f'Q2 unit {k} of {NQ}, Nx 4') for k in range(1, NQ + 1)]
DEVICES += [
    P('MPpc', 'n1', 'pg', 'VDD', '2u', '10u',
      'unit copy without cascode: conducts before pc exists, so pc follows pg at start-up'),
    N('MNpc1', 'n1', 'n1', 'VSS', '2u', '4u', 'pc mirror diode at I0'),
    N('MNpc2', 'pc', 'n1', 'VSS', '2u', '4u', 'sinks I0 from the pc diode'),
    P('MPb', 'pc', 'pc', 'VDD', '0.6u', '12u',
      'pc diode at I0: Vsg(MPb) - Vsg(MPc) sets each unit Vsd'),
    P('MPen', 'pc', 'EN', 'VDD', '0.5u', '0.45u', 'EN low: pc to VDD'),
    N('MNen', 'n1', 'ENB', 'VSS', '0.5u', '0.45u', 'EN low: n1 to VSS'),
    N('MNa', 'na', 'ENB', 'VSS', '0.5u', '2u',
      'EN low: holds node A, which the falling tail would couple below VSS'),
    N('MNb', 'nb', 'ENB', 'VSS', '0.5u', '2u', 'EN low: holds node B'),
]
