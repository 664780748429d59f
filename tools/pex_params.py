"""Carries the schematic's instance settings into Magic's extraction of tp_core."""
import re
import sys

NPN = re.compile(r'^X\S+ .* npn13g2 ', re.I)
R1 = re.compile(r'^X\S+ (nb nq|nq nb) VSS rhigh ')


def shorted(line):
    fields = line.split()
    nodes = [f for f in fields[1:] if '=' not in f][:-1]
    return len(nodes) >= 3 and len(set(nodes)) == 1


def spice_value(text):
    scale = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def bodies_to_ends(lines):
    """Moves each rhigh body's capacitance, half and half, onto the resistor's two ends."""
    ports = set()
    terminals = set()
    resistors = []
    for line in lines:
        fields = line.split()
        if line.lower().startswith('.subckt'):
            ports.update(fields[2:])
        elif line.startswith('X'):
            nodes = [f for f in fields[1:] if '=' not in f][:-1]
            terminals.update(nodes)
            if fields[-1 - sum('=' in f for f in fields)] == 'rhigh':
                size = dict(f.split('=') for f in fields if '=' in f)
                resistors.append((spice_value(size['l']) * spice_value(size['w']), nodes[0], nodes[1]))
    total = {}
    for line in lines:
        fields = line.split()
        if line.startswith('C'):
            for node in fields[1:3]:
                total[node] = total.get(node, 0.0) + spice_value(fields[3])
    floating = [n for n in total if n not in terminals and n not in ports]
    if len(floating) != len(resistors):
        sys.exit(f'pex_params: {len(floating)} nodes with only capacitance, {len(resistors)} rhigh')
    # Magic names a body's node by its place, not its device: pair them by size, the largest
    # body holding the largest capacitance.
    ends = dict(zip(sorted(floating, key=total.get), [r[1:] for r in sorted(resistors)]))
    out = []
    for line in lines:
        fields = line.split()
        body = [n for n in fields[1:3] if n in ends] if line.startswith('C') else []
        if not body:
            out.append(line)
            continue
        other = fields[2] if fields[1] == body[0] else fields[1]
        half = spice_value(fields[3]) / 2
        for k, end in enumerate(ends[body[0]]):
            if end != other:
                out.append(f'{fields[0]}b{k} {end} {other} {half:.6g}')
    return out, len(ends)


def fix(text):
    out, npn, resistor, dummies = [], 0, 0, 0
    for line in text.splitlines():
        if line.startswith('X') and shorted(line):
            # Dummies, as LVS drops them: an npn13G2 with every node on VSS leaves the solver a
            # singular matrix at zero bias.
            dummies += 1
            continue
        if NPN.match(line):
            if 'selft=' in line.lower():
                sys.exit(f'pex_params: {line!r} sets selft already')
            # Self-heating off as in the schematic: below 10 mK here, and it stalls the solver.
            line += ' selft=0'
            npn += 1
        elif R1.match(line):
            line = 'XR1 ' + line.split(None, 1)[1]
            resistor += 1
        out.append(line)
    if npn == 0:
        sys.exit('pex_params: no npn13g2 in the extraction')
    if resistor != 1:
        sys.exit(f'pex_params: {resistor} rhigh between nb and nq, expected one (R1)')
    out, bodies = bodies_to_ends(out)
    return '\n'.join(out) + '\n', npn, dummies, bodies


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit('usage: pex_params.py MAGIC.spice OUT.spice')
    with open(sys.argv[1]) as f:
        text, npn, dummies, bodies = fix(f.read())
    with open(sys.argv[2], 'w') as f:
        f.write(text)
    print(f'pex_params: {dummies} shorted dummies dropped, selft=0 on {npn} npn13g2, R1 named, '
          f'{bodies} rhigh bodies onto their ends, in {sys.argv[2]}')
