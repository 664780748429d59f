"""Writes the kit's npn13G2 PCell at Nx = 4 as the fixed cell npn13G2_nx4, for Magic to read as GDS."""
import os
import sys

pycells = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
sys.path[:0] = [pycells, os.path.join(pycells, 'pycell4klayout-api', 'source', 'python')]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)


def write(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell('npn13G2', 'SG13_dev', {'Nx': 4})
    top = layout.create_cell('npn13G2_nx4')
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.cleanup()
    os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
    top.write(path)
    print(f'npn_nx4: {top.name} {top.dbbox()} in {path}')


if __name__ == '__main__':
    write(sys.argv[1] if len(sys.argv) > 1 else 'build/layout/npn13G2_nx4.gds')
