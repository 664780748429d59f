"""Adds the layers that Magic leaves out of IHP's rhigh and rppd: EXTBlock and, on rhigh, nSD."""
import sys

import klayout.db as db

PSD, NSD, SALBLOCK, EXTBLOCK = (14, 0), (7, 0), (28, 0), (111, 0)


def fix(path_in, path_out):
    ly = db.Layout()
    ly.read(path_in)
    idx = {k: ly.layer(*k) for k in (PSD, NSD, SALBLOCK, EXTBLOCK)}
    fixed = 0
    for cell in ly.each_cell():
        kind = cell.name.split('_')[0]
        if kind not in ('rhigh', 'rppd'):
            continue
        psd = db.Region(cell.shapes(idx[PSD]))
        sal = db.Region(cell.shapes(idx[SALBLOCK]))
        if psd.is_empty():
            sys.exit(f'fix_res: {cell.name} has no pSD')
        cell.shapes(idx[EXTBLOCK]).insert((psd + sal).merged())
        if kind == 'rhigh':
            cell.shapes(idx[NSD]).insert(psd.merged())
        fixed += 1
    ly.write(path_out)
    print(f'fix_res: {fixed} resistor cells in {path_out}')


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit('usage: fix_res.py IN.gds OUT.gds')
    fix(sys.argv[1], sys.argv[2])
