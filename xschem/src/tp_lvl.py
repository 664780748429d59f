"""tp_lvl: the level shifters between VDD_CORE logic and VDD logic (device table for tools/schgen.py, which draws xschem/tp_lvl.sch and .sym)."""

from schgen import cmim, nmos as N, pmos as P  # noqa: F401


CELL = "tp_lvl"
ABOUT = "level shifters: en_lv -> EN, ENB; up -> osc_lv"
DEVICES = [
    N('MNe', 'n1', 'en_lv', 'VSS', '2u', '0.45u', 'pull-down from en_lv: 1.08 V at slow, -40 C still gives ~20 uA, 50x the weak pull-up'),
    P('MPw', 'n1', 'en_lv', 'VDD', '0.3u', '40u', '0.3u/40u weak pull-up: ~0.3 uA while enabled; with en_lv or VDD_CORE at 0 V, EN resolves low'),
    cmim('Cn1', 'VDD', 'n1', '4u', '4u', '24 fF to VDD: n1 follows a fast VDD ramp, EN stays low without VDD_CORE'),
    N('MNi1', 'n2', 'n1', 'VSS', '0.5u', '0.45u', 'INV1: small gate, so the weak pull-up is quick'),
    P('MPi1', 'n2', 'n1', 'VDD', '0.5u', '0.45u', 'INV1'),
    N('MNi2', 'n3', 'n2', 'VSS', '1u', '0.45u', 'INV2'),
    P('MPi2', 'n3', 'n2', 'VDD', '2u', '0.45u', 'INV2'),
    N('MNi3', 'EN', 'n3', 'VSS', '4u', '0.45u', 'EN driver: 0.3 pF line (30 hv gates) in ~2 ns'),
    P('MPi3', 'EN', 'n3', 'VDD', '8u', '0.45u', 'EN driver'),
    N('MNi4', 'ENB', 'n2', 'VSS', '4u', '0.45u', 'ENB driver: 0.3 pF line'),
    P('MPi4', 'ENB', 'n2', 'VDD', '8u', '0.45u', 'ENB driver'),
    N('MNj1', 'x', 'up', 'VSS', '0.5u', '0.45u', 'J1 (VDD_CORE domain): hv NMOS gate takes up at VDD'),
    P('MPj1', 'x', 'up', 'VDD_CORE', '2u', '0.45u', 'J1 pull-up, Vsg = VDD_CORE (1.08 V slow); bulk to its source VDD_CORE: no body effect, off while up = VDD', b='VDD_CORE'),
    N('MNj2', 'osc_lv', 'x', 'VSS', '1u', '0.45u', 'J2 drives osc_lv (kit 1.2 V flop input)'),
    P('MPj2', 'osc_lv', 'x', 'VDD_CORE', '2u', '0.45u', 'J2 pull-up; bulk to its source VDD_CORE', b='VDD_CORE')]
PORTS = [('VDD', 'inout'), ('VSS', 'inout'), ('VDD_CORE', 'inout'), ('en_lv', 'in'), ('up', 'in'),
      ('EN', 'out'), ('ENB', 'out'), ('osc_lv', 'out')]
NOTES = ['tp_lvl: en_lv (VDD_CORE logic) -> EN, ENB (VDD logic); up (VDD logic) -> osc_lv (VDD_CORE logic). sg13_hv devices only.',
      'n1 is pulled down by en_lv and up by a weak PMOS whose gate is en_lv: with VDD_CORE at 0 V (en_lv 0 V) n1 = VDD and EN = 0;',
      'no inverted copy from VDD_CORE is needed. Static current: the weak pull-up while enabled (~0.3 uA), leakage only while disabled.']
