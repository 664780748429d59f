"""tp_mirror: charge and discharge mirrors, steering and the timing capacitor (device table for tools/schgen.py, which draws xschem/tp_mirror.sch and .sym)."""

from schgen import cmim, npn, rhigh, nmos as N, pmos as P  # noqa: F401

CELL = 'tp_mirror'
ABOUT = 'charge and discharge mirrors, steering and the timing capacitor'
PORTS = [('VDD', 'inout'), ('VSS', 'inout'), ('EN', 'in'), ('ENB', 'in'), ('pg', 'in'), ('pc', 'in'), ('up', 'in'), ('upb', 'in'), ('vc', 'inout')]
NOTES = [
    'tp_mirror: cascoded PTAT source and NMOS sink steered between vc and dumps near 2 Vbe, CT 2 pF. upb switches both vc sides and the sink',
    'dump, up the source dump, so each pair breaks before it makes. A boost adds about 3 I0 to vc from enable to the first fall of up.',
]
DEVICES = [
    # SOURCE
    P('MP1u', 'a1', 'pg', 'VDD', '2u', '10u', 'source unit, project unit on pg'),
    P('MP1c', 'a2', 'pc', 'a1', '2u', '2u', 'source cascode, project unit on pc'),
    P('MP1e', 'ps', 'ENB', 'a2', '1u', '0.45u', 'enable, below the cascode'),
    P('MPs1', 'vc', 'upb', 'ps', '0.3u', '0.45u', 'steer to vc; minimum for small Qedge; n-well on dp', b='dp'),
    P('MPs2', 'dp', 'up', 'ps', '0.3u', '0.45u', 'steer to the dump; n-well on dp', b='dp'),
    npn('QD1', 'dp', 'dp', 'dq', 'source dump: dp = 2 Vbe, VDD-independent'),
    npn('QD2', 'dq', 'dq', 'VSS', 'source dump, lower diode'),

    # DUMP BIAS
    P('MPw', 'vw', 'pg', 'VDD', '0.5u', '10u', 'quarter unit: I0/4 keeps dp biased, sets vr'),
    P('MPwe', 'vr', 'ENB', 'vw', '1u', '0.45u', 'enable of the weak branch'),
    N('MNr', 'vr', 'vr', 'dp', '0.5u', '1u', 'replica of MNf at I0/4: dn ~ dp'),

    # SINK
    P('MP2u', 'b1', 'pg', 'VDD', '2u', '10u', 'sink input unit, project unit on pg'),
    P('MP2c', 'b2', 'pc', 'b1', '2u', '2u', 'sink input cascode, project unit on pc'),
    P('MP2e', 'nbc', 'ENB', 'b2', '1u', '0.45u', 'enable of the sink input'),
    rhigh('R1', 'nbc', 'ng', '0.5u', '54u', '160 kohm: I0 R lifts nbc, MN2u and MN3u at Vds ~ I0 R'),
    N('MN2c', 'ng', 'nbc', 'y2', '16u', '2u', 'input cascode, wide: 0.43 V compliance at fast'),
    N('MN2u', 'y2', 'ng', 'VSS', '8u', '4u', 'mirror input, 32 um2 for matching'),
    N('MN3u', 'y3', 'ng', 'VSS', '8u', '4u', 'mirror output, matches MN2u'),
    N('MN3c', 'ns', 'nbc', 'y3', '16u', '2u', 'output cascode, matches MN2c'),
    N('MNk1', 'vc', 'upb', 'ns', '0.3u', '0.45u', 'steer to vc; minimum size'),
    P('MPk2', 'dn', 'upb', 'ns', '0.3u', '0.45u', 'steer to the dump, on the gate of MNk1: breaks before it makes; n-well on dn', b='dn'),
    N('MNf', 'VDD', 'vr', 'dn', '2u', '1u', 'follower: dn = vr - Vgs, independent of VDD'),
    N('MNb', 'dn', 'ng', 'VSS', '0.5u', '8u', 'bleed ~I0/30: dn defined while the sink is on vc'),

    # TIMING CAPACITOR
    N('MNdm', 'vc', 'up', 'vc', '0.3u', '0.45u', 'dummy on up, 0.3u by simulation: cancels the VDD-dependent edge charge of MNk1 and MPs1'),
    N('MNcl', 'vc', 'ENB', 'VSS', '0.3u', '0.45u', 'clamp: vc at 0 V while EN low; minimum size'),
    cmim('CT', 'vc', 'VSS', '36.5u', '36.5u', '2.0 pF at 1.5 fF/um2'),

    # FIRST-CHARGE BOOST
    # armed is set while EN is low and cleared in the first down phase, once vc is above Vtn, so
    # not at enable while vc is still at 0 V. Keep it a leaky dynamic node, not a latch, and keep
    # one switch on vc. A latch fed by up and a floating node between two boost switches each
    # cost the enabled operating point.
    P('MPbu', 'bs', 'pg', 'VDD', '1.8u', '3u', 'boost ~3 I0, short: little load on pg'),
    P('MPbt', 'vc', 'boostb', 'bs', '0.3u', '0.45u', 'boost switch, static off after the first fall'),
    N('MNbt1', 'boostb', 'up', 'xbt', '0.5u', '0.45u', 'NAND boostb = /(up . armed)'),
    N('MNbt2', 'xbt', 'armed', 'VSS', '0.5u', '0.45u', 'NAND boostb'),
    P('MPbt1', 'boostb', 'up', 'VDD', '0.5u', '0.45u', 'NAND boostb'),
    P('MPbt2', 'boostb', 'armed', 'VDD', '0.5u', '0.45u', 'NAND boostb'),
    P('MPar', 'armed', 'EN', 'VDD', '0.5u', '0.45u', 'arm while EN low'),
    N('MNac1', 'armed', 'upb', 'xac', '0.5u', '0.45u', 'clear in the down phase'),
    N('MNac2', 'xac', 'vc', 'VSS', '0.5u', '0.45u', 'and only with vc charged'),
    N('MNal', 'armed', 'ng', 'VSS', '0.3u', '16u', 'leak ~I0/100: far above the hot leakage of MPar'),
    cmim('Car', 'armed', 'VSS', '6u', '6u', '54 fF: holds armed through the first charge'),

    # POWER-DOWN
    N('MNpr', 'vr', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: vr to VSS'),
    N('MNpg', 'ng', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: ng to VSS'),
    N('MNpd', 'dn', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: dn, the n-well of MPk2, to VSS'),
]
