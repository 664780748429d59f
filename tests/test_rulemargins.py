import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'tools'))
import rulemargins  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
M1, M2 = (8, 0), (10, 0)


def write(path, shapes):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell('t')
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    ly.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)),
            (CONT, (x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26))]


def figures(capsys, path, rc=0):
    assert rulemargins.main([path]) == rc
    out = {}
    for line in capsys.readouterr().out.splitlines():
        if ' = ' in line:
            name, value = line.split(' = ')
            out[name] = float(value)
    return out


# LU.b

def test_lu_b_known_distance(tmp_path, capsys):
    gds = write(tmp_path / 'a.gds', tie(0, 0, 1, 1) + [(ACTIV, (13, 0, 16, 1))])
    fig = figures(capsys, gds)
    far = ((16 - 1) ** 2 + 0) ** 0.5
    assert fig['lu_b_max_um'] == pytest.approx(far, abs=0.01)
    assert fig['lu_b_margin_um'] == pytest.approx(20 - far, abs=0.01)


def test_lu_b_diagonal_and_nearest_tie(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + tie(40, 0, 41, 1) + [(ACTIV, (20, 10, 21, 11))]
    fig = figures(capsys, write(tmp_path / 'b.gds', shapes), rc=1)
    assert fig["lu_b_max_um"] == pytest.approx((19.5 ** 2 + 10 ** 2) ** 0.5, abs=0.01)


def test_lu_b_over_limit_gives_negative_margin(tmp_path, capsys):
    fig = figures(capsys, write(tmp_path / 'c.gds', tie(0, 0, 1, 1) + [(ACTIV, (24, 0, 25, 1))]), rc=1)
    assert fig['lu_b_margin_um'] == pytest.approx(-4.0, abs=0.01)


def test_lu_b_ignores_nwell_and_p_plus(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (5, 0, 6, 1)),
                                (ACTIV, (50, 0, 51, 1)), (NWELL, (49, -1, 52, 2)),
                                (ACTIV, (60, 0, 61, 1)), (PSD, (59.9, -0.1, 61.1, 1.1))]
    fig = figures(capsys, write(tmp_path / 'd.gds', shapes))
    assert fig['lu_b_max_um'] == pytest.approx(5.0, abs=0.01)


def test_lu_b_uncontacted_tie_is_no_tie(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1)), (ACTIV, (3, 0, 4, 1))]
    assert rulemargins.main([write(tmp_path / 'e.gds', shapes)]) == 1


# WIDE-LINE SPACING

def test_metal1_wide_space(tmp_path, capsys):
    shapes = [(M1, (0, 0, 5, 1)), (M1, (0, 1.3, 5, 1.5))]
    fig = figures(capsys, write(tmp_path / 'f.gds', shapes))
    assert fig['wide_space_margin_um'] == pytest.approx(0.30 - 0.22, abs=0.001)


def test_two_wide_lines(tmp_path, capsys):
    shapes = [(M1, (0, 0, 5, 1)), (M1, (0, 1.3, 5, 2.3))]
    fig = figures(capsys, write(tmp_path / 'w.gds', shapes))
    assert fig['wide_space_margin_um'] == pytest.approx(0.30 - 0.22, abs=0.001)


def test_two_wide_lines_too_close_fail(tmp_path, capsys):
    shapes = [(M1, (0, 0, 5, 1)), (M1, (0, 1.21, 5, 2.0))]
    fig = figures(capsys, write(tmp_path / 'x.gds', shapes), rc=1)
    assert fig['wide_space_margin_um'] == pytest.approx(0.21 - 0.22, abs=0.001)


def test_wide_stub_on_narrow_strap(tmp_path, capsys):
    # a gate bar 0.63 um tall under a 0.36 um strap with a 1.1 um riser, 0.21 um apart
    shapes = [(M1, (0, 0, 2.41, 0.63)), (M1, (0.49, 0.84, 1.92, 1.2)), (M1, (0.64, 0.84, 1.74, 3))]
    fig = figures(capsys, write(tmp_path / 'y.gds', shapes), rc=1)
    assert fig['wide_space_margin_um'] == pytest.approx(0.21 - 0.22, abs=0.001)


def test_wide_part_shorter_than_run_ignored(tmp_path, capsys):
    # a 0.29 um line whose only wide part, a 0.6 um riser, faces a 0.29 um line
    shapes = [(M1, (0, 0, 5, 0.29)), (M1, (0, 0.5, 5, 0.79)), (M1, (2, 0.79, 2.6, 3))]
    assert rulemargins.main([write(tmp_path / 'z.gds', shapes)]) == 0
    assert 'least space' not in capsys.readouterr().out


def test_worst_pair_either_order(tmp_path, capsys):
    near, far = [(M1, (0, 0, 5, 1)), (M1, (0, 1.25, 5, 2))], [(M1, (10, 0, 15, 1)), (M1, (10, 1.4, 15, 2))]
    for name, shapes in (('o1.gds', near + far), ('o2.gds', far + near)):
        fig = figures(capsys, write(tmp_path / name, shapes))
        assert fig['wide_space_margin_um'] == pytest.approx(0.25 - 0.22, abs=0.001)


def test_metal2_rule_and_short_run_ignored(tmp_path, capsys):
    shapes = [(M2, (0, 0, 5, 1)), (M2, (0, 1.5, 5, 1.7)),
              (M2, (10, 0, 15, 1)), (M2, (15.23, 0, 15.43, 0.9))]
    fig = figures(capsys, write(tmp_path / 'g.gds', shapes))
    assert fig['wide_space_margin_um'] == pytest.approx(0.50 - 0.24, abs=0.001)


def test_very_wide_rule(tmp_path, capsys):
    shapes = [(M1, (0, 0, 12, 12)), (M1, (0, 12.7, 12, 13.0))]
    fig = figures(capsys, write(tmp_path / 'h.gds', shapes))
    assert fig['wide_space_margin_um'] == pytest.approx(0.70 - 0.60, abs=0.001)


def test_narrow_lines_only(tmp_path, capsys):
    shapes = [(M1, (0, 0, 5, 0.2)), (M1, (0, 0.4, 5, 0.6))]
    assert rulemargins.main([write(tmp_path / 'i.gds', shapes)]) == 0
    assert 'no wide line' in capsys.readouterr().out


# BROKEN INPUT

def test_missing_gds_fails(tmp_path, capsys):
    assert rulemargins.main([str(tmp_path / 'none.gds')]) == 1


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / 'bad.gds'
    path.write_bytes(b'\x00\x06\x00\x02\x02\x58' + os.urandom(200))
    assert rulemargins.main([str(path)]) == 1
