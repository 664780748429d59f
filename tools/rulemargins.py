"""Margins of two of the kit's rules on a drawn cell: LU.b and the wide-line metal spacing."""
import argparse
import math
import os
import sys

import klayout.db as db
import numpy as np

# LAYERS (GDS number, datatype)
ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}

# RULES (um)
LU_B = 20.0
WIDE = {1: (0.30, 1.0, 0.22)}                    # width above, run above, space
WIDE.update({n: (0.39, 1.0, 0.24) for n in (2, 3, 4, 5)})
VERY_WIDE = (10.0, 10.0, 0.60)
SEARCH = 2.0                                      # spaces looked for up to this distance
GRID = 0.05                                       # LU.b sampling step
EPS = 1e-6                                        # below the 1 nm grid


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f'{path}: no such file')
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as err:
        raise RuleError(f'{path}: not a readable layout ({str(err).splitlines()[0]})')
    tops = ly.top_cells()
    if len(tops) != 1:
        raise RuleError(f'{path}: {len(tops)} top cells, expected one')
    return ly, tops[0]


def region(ly, top, layer):
    idx = ly.find_layer(*layer)
    if idx is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(idx)).merged()


# LU.b

def boxes(reg, what):
    parts = list(reg.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
    if not all(p.is_box() for p in parts):
        raise RuleError(f'{what} is not rectilinear')
    return np.array([[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top]
                     for p in parts], dtype=float)


def samples(reg, step):
    points = []
    for left, bottom, right, top in boxes(reg, 'an N+ area'):
        xs = np.append(np.arange(left, right, step), right)
        ys = np.append(np.arange(bottom, top, step), top)
        gx, gy = np.meshgrid(xs, ys)
        points.append(np.column_stack([gx.ravel(), gy.ravel()]))
    return np.concatenate(points)


def lu_b(ly, top):
    dbu = ly.dbu
    activ = region(ly, top, ACTIV)
    nwell = region(ly, top, NWELL)
    nact = activ - (region(ly, top, PSD) + region(ly, top, NSD_BLOCK))
    nact = (nact - nwell - region(ly, top, PWELL_BLOCK)).merged()
    if nact.is_empty():
        return None
    ties = ((activ & region(ly, top, PSD)) - nwell).interacting(region(ly, top, CONT))
    if ties.is_empty():
        raise RuleError('N+ active outside NWell but no contacted substrate tie')
    tie = boxes(ties.merged(), 'a substrate tie')
    pts = samples(nact, GRID / dbu)
    far = 0.0
    for chunk in np.array_split(pts, max(1, len(pts) // 20000)):
        dx = np.maximum(np.maximum(tie[None, :, 0] - chunk[:, None, 0], 0.0),
                        chunk[:, None, 0] - tie[None, :, 2])
        dy = np.maximum(np.maximum(tie[None, :, 1] - chunk[:, None, 1], 0.0),
                        chunk[:, None, 1] - tie[None, :, 3])
        far = max(far, float(np.sqrt(dx * dx + dy * dy).min(axis=1).max()))
    return far * dbu


# WIDE-LINE SPACING

def projection(part, other):
    """Length of part's projection onto other's line that falls within other."""
    d = db.DVector(other.d()) / other.length()
    ends = sorted(d.sprod(db.DVector(p - other.p1)) for p in (part.p1, part.p2))
    return max(0.0, min(ends[1], other.length()) - max(ends[0], 0.0))


def wide_run(edge, other, wide):
    return max((projection(part, other) for part in (db.Edges([edge]) & wide).each()),
               default=0.0)


# The space check keeps its shielding; the wide part may be on either side of the space.
def least_space(ly, metal, width, run):
    dbu = ly.dbu
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    pairs = metal.space_check(int(round(SEARCH / dbu)), False, db.Region.Euclidian, None,
                              int(round(run / dbu)) + 1, None)
    best = math.inf
    for pair in pairs.each():
        facing = max(wide_run(pair.first, pair.second, wide),
                     wide_run(pair.second, pair.first, wide))
        if facing * dbu > run:
            best = min(best, pair.distance() * dbu)
    return best


def wide_spacing(ly, top):
    rows = []
    for n, layer in METALS.items():
        metal = region(ly, top, layer)
        if metal.is_empty():
            continue
        for width, run, rule in (WIDE[n], VERY_WIDE):
            space = least_space(ly, metal, width, run)
            if space is None:
                continue
            rows.append((n, width, run, rule, space))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument('gds')
    args = ap.parse_args(argv)
    try:
        ly, top = load(args.gds)
        far = lu_b(ly, top)
        rows = wide_spacing(ly, top)
    except RuleError as err:
        print(f'rulemargins: {err}')
        return 1

    print(f'cell {top.name}')
    broken = []
    if far is None:
        print('LU.b: no N+ active outside NWell')
    else:
        print(f'lu_b_max_um = {far:.3f}')
        print(f'lu_b_margin_um = {LU_B - far:.3f}')
        if far > LU_B + EPS:
            broken.append('LU.b')

    margins = []
    for n, width, run, rule, space in rows:
        if math.isinf(space):
            print(f'Metal{n} wider than {width} um, run over {run} um: no space under {SEARCH} um')
            margins.append(SEARCH - rule)
        else:
            print(f'Metal{n} wider than {width} um, run over {run} um: least space {space:.3f} um (rule {rule})')
            margins.append(space - rule)
            if space < rule - EPS:
                broken.append(f'Metal{n} space beside a line wider than {width} um')
    if not margins:
        print('wide-line spacing: no wide line on Metal1 to Metal5')
    else:
        print(f'wide_space_margin_um = {min(margins):.3f}')
    for what in broken:
        print(f'rulemargins: {what} broken')
    return 1 if broken else 0


if __name__ == '__main__':
    sys.exit(main())
