"""Known-answer tests of tools/curve.py."""

from __future__ import annotations

import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CURVE = ROOT / "tools" / "curve.py"
sys.path.insert(0, str(ROOT / "tools"))

import curve  # noqa: E402
from curve import CurveError  # noqa: E402

K_Q = 8.617333262e-5
T27K = 300.15
TABLE = [float(t) for t in range(0, 126)]
LSB_C = 1 / (64 * 2.648e-6 * 32e6 * 0.00769)  # one code at 64 periods, C


def law_table(law=curve.NOMINAL, extra=lambda t: 1.0) -> list[tuple[float, float]]:
    return [(t, curve.period_s(t, law) * extra(t)) for t in TABLE]


def residuals(lo: int = 0, hi: int = 125) -> dict[float, float]:
    c = curve.fixed_curve()
    return {float(t): curve.cubic(c, curve.x_of(t)) - t for t in range(lo, hi + 1)}


def dx_dtheta(t: float, h: float = 1e-3) -> float:
    return (curve.x_of(t + h) - curve.x_of(t - h)) / (2 * h)


def hand_slope(tc1: float = -2300e-6) -> tuple[float, float]:
    """Vbe27 and d ln T / d theta at 27 C, from the model cards' numbers by hand."""
    ut = K_Q * T27K
    v27 = 1.018 * ut * math.log(1e-6 / (4.81e-17 * 0.25))
    dv = (v27 - 1.056) / T27K + (1.018 - 2.30) * K_Q - 1.018 * ut * tc1
    return v27, dv / v27 + tc1 - 1 / T27K


def taylor_inverse(law=curve.NOMINAL, h: float = 0.5) -> tuple[float, float, float]:
    """c1, c2, c3 of theta(x) as the Taylor series of the inverse of x(theta) at 27 C."""
    x = lambda t: curve.x_of(t, law)  # noqa: E731
    d1 = (x(27 + h) - x(27 - h)) / (2 * h)
    d2 = (x(27 + h) - 2 * x(27) + x(27 - h)) / h ** 2
    d3 = (x(27 + 2 * h) - 2 * x(27 + h) + 2 * x(27 - h) - x(27 - 2 * h)) / (2 * h ** 3)
    return 1 / d1, -d2 / d1 ** 3 / 2, (3 * d2 ** 2 - d1 * d3) / d1 ** 5 / 6


def write_table(path: Path, rows, header: str = "# temp_c period_s\n") -> Path:
    path.write_text(header + "".join(f"{t:g} {p:.12e}\n" for t, p in rows))
    return path


def run_errors(capsys, path: Path, tnom_us: float, *extra: str) -> tuple[int, dict[str, float], str]:
    rc = curve.main(["errors", str(path), "--tnom-us", str(tnom_us), *extra])
    out = capsys.readouterr()
    vals = {k.strip(): float(v) for k, v in (ln.split("=") for ln in out.out.splitlines() if "=" in ln)}
    return rc, vals, out.err


# ---- the law and the fixed curve -----------------------------------------------------------

def test_period_at_27c_is_2ct_vbe_over_i0():
    v27, _ = hand_slope()
    assert curve.vbe(27.0) == pytest.approx(v27, rel=1e-9)
    assert v27 == pytest.approx(0.6620, abs=5e-4)
    assert curve.period_s(27.0) == pytest.approx(2 * 2e-12 * v27 / 1e-6, rel=1e-9)
    assert curve.x_of(27.0) == 0.0


def test_vbe_falls_about_1p36_mv_per_c():
    dv = (curve.vbe(28.0) - curve.vbe(26.0)) / 2
    assert dv == pytest.approx(-1.362e-3, rel=0.01)


def test_slope_term_by_term():
    _, total = hand_slope()
    s = curve.slope_terms()
    assert s["total"] == pytest.approx(total, rel=1e-6)
    assert s["total"] == pytest.approx(dx_dtheta(27.0), rel=1e-5)
    assert s["total"] == pytest.approx(-0.00769, abs=5e-5)
    assert s["r"] == -2300e-6
    assert s["ut"] == pytest.approx(-1 / T27K)
    assert s["vbe"] == pytest.approx(-0.00206, abs=2e-5)


def test_coefficients_are_the_inverse_series_at_27c():
    c = curve.fixed_curve()
    t1, t2, t3 = taylor_inverse()
    _, slope = hand_slope()
    assert c[0] == pytest.approx(27.0, abs=0.01)
    assert c[1] == pytest.approx(1 / slope, rel=1e-3)
    assert c[1] == pytest.approx(t1, rel=1e-3)
    assert c[2] == pytest.approx(t2, rel=0.02)
    assert c[3] == pytest.approx(t3, rel=0.1)


def test_cubic_residual_is_a_few_millidegrees():
    e, at = curve.residual()
    assert 0.003 < abs(e) < 0.012
    assert at == 125.0
    assert abs(curve.residual(lo=0, hi=125)[0]) <= abs(e)


def test_doubled_tc1_moves_the_curve():
    law = replace(curve.NOMINAL, tc1=2 * curve.RHIGH_TC1)
    c, c_nom = curve.curve_for(law), curve.fixed_curve()
    _, slope = hand_slope(tc1=2 * curve.RHIGH_TC1)
    assert c[1] == pytest.approx(1 / slope, rel=2e-3)
    assert abs(c[1] / c_nom[1] - 1) > 0.15
    # the doubled curve reads the kit's law off by degrees
    assert max(abs(curve.cubic(c, curve.x_of(t)) - t) for t in range(0, 126)) > 5


def test_halved_ea_moves_the_curve():
    c = curve.curve_for(replace(curve.NOMINAL, ea=curve.NPN_EA / 2))
    assert abs(c[1] / curve.fixed_curve()[1] - 1) > 0.15


def test_fit_refuses_too_few_points():
    with pytest.raises(CurveError):
        curve.fit_cubic([0.0, 0.1, 0.2], [1.0, 2.0, 3.0])
    with pytest.raises(CurveError):
        curve.fit_cubic([0.0, 0.1, 0.1, 0.1, 0.0], [1.0] * 5)


def test_fit_recovers_a_cubic_exactly():
    c = (27.0, -130.0, 6.5, 3.3)
    xs = [-0.7 + 0.01 * k for k in range(130)]
    got = curve.fit_cubic(xs, [curve.cubic(c, x) for x in xs])
    assert got == pytest.approx(c, rel=1e-9, abs=1e-9)


# ---- codes and the trim --------------------------------------------------------------------

def test_code_rounds_half_up():
    assert curve.code_of(2.5, 1, 1.0) == 3
    assert curve.code_of(3.5, 1, 1.0) == 4
    assert curve.code_of(2.49, 1, 1.0) == 2
    assert curve.code_of(2.648e-6) == 5423  # 64 x 2.648 us x 32 MHz = 5422.9


def test_trim_at_27_and_110():
    c27, c110 = 5423, 2897
    t = curve.trim((27.0, c27), (110.0, c110))
    assert t.a == math.log(c27)
    assert t.b == pytest.approx((math.log(c110) - math.log(c27)) / curve.x_of(110.0), rel=1e-12)
    assert curve.reading(c27, t) == curve.fixed_curve()[0]
    assert curve.reading(c110, t) == pytest.approx(110.0, abs=0.01)


def test_trim_at_other_points_reads_the_nominal_law():
    def code(theta):
        return 64 * curve.period_s(theta) * 32e6
    t = curve.trim((40.0, code(40.0)), (90.0, code(90.0)))
    for theta in (0.0, 40.0, 90.0, 125.0):
        assert curve.reading(code(theta), t) == pytest.approx(theta, abs=0.01)


def test_trim_command(capsys):
    assert curve.main(["trim", "27", "5888", "110", "3155"]) == 0
    got = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(got["x_a"]) == 0.0
    assert float(got["a"]) == pytest.approx(math.log(5888), abs=1e-9)
    assert float(got["b"]) == pytest.approx(math.log(3155 / 5888) / curve.x_of(110.0), abs=1e-9)


def test_trim_gains_at_and_between_the_points():
    # at a trim point its own error reads one for one, the other's not at all
    assert curve.trim_gains(27.0) == pytest.approx((-1.0, 0.0), abs=2e-3)
    assert curve.trim_gains(110.0) == pytest.approx((0.0, -1.0), abs=2e-3)
    # beyond 110 C the upper point's error grows about as (125 - 27) / (110 - 27)
    ga, gb = curve.trim_gains(125.0)
    assert gb == pytest.approx(-(125 - 27) / (110 - 27), abs=0.03)
    assert ga == pytest.approx(-1 - gb, abs=0.03)


def test_trim_points_in_either_order():
    p, q = (27.0, 5423), (110.0, 2897)
    assert curve.trim(p, q) == curve.trim(q, p)
    p, q = (0.0, 6500), (85.0, 3400)
    assert curve.trim(p, q) == curve.trim(q, p)
    assert curve.reading(4000, curve.trim(p, q)) == curve.reading(4000, curve.trim(q, p))


@pytest.mark.parametrize("p, q, why", [
    ((27.0, 5423), (27.0, 5400), "both trim points"),
    ((27.0, 5423), (110.0, 5423), "equal trim codes"),
    ((27.0, 0), (110.0, 2897), "not a count"),
    ((27.0, 5423), (110.0, -2897), "not a count"),
    ((27.0, 2897), (110.0, 5423), "must fall"),
    ((110.0, 5423), (27.0, 2897), "must fall"),
])
def test_trim_refuses(p, q, why):
    with pytest.raises(CurveError, match=why):
        curve.trim(p, q)


def test_reading_refuses_a_zero_code():
    t = curve.trim((27.0, 5423), (110.0, 2897))
    for code in (0, -5):
        with pytest.raises(CurveError):
            curve.reading(code, t)


def test_untrimmed_refuses_a_zero_period():
    with pytest.raises(CurveError):
        curve.untrimmed(0.0)


@pytest.mark.parametrize("errs, expect", [
    ([(0.0, 0.3), (1.0, -0.5), (2.0, 0.4)], (-0.5, 1.0)),
    ([(0.0, -0.3), (1.0, 0.5), (2.0, -0.4)], (0.5, 1.0)),
    ([(0.0, -0.6), (1.0, 0.5)], (-0.6, 0.0)),
    ([(0.0, 0.5), (1.0, -0.6)], (-0.6, 1.0)),
])
def test_worst_is_the_largest_absolute_with_its_sign(errs, expect):
    assert curve.worst(errs) == expect


# ---- errors over a table -------------------------------------------------------------------

def test_nominal_law_trim_error_is_the_cubic_residual():
    res = residuals()
    e = curve.errors(law_table(), curve.period_s(27.0), quantise=False)
    assert (e.trim_worst_c, e.trim_worst_at_c) == pytest.approx(curve.worst(list(res.items())), abs=1e-9)
    assert (e.untrim_worst_c, e.untrim_worst_at_c) == pytest.approx(curve.worst(list(res.items())), abs=1e-9)
    q = curve.errors(law_table(), curve.period_s(27.0))
    assert q.trim_err_c < e.trim_err_c + 3 * LSB_C
    assert q.untrim_err_c < e.untrim_err_c + LSB_C


@pytest.mark.parametrize("t0, b", [(3.0e-6, 1.0), (2.2e-6, 1.1), (4.0e-6, 0.9)])
def test_scaled_law_trims_to_the_residual(t0, b):
    table = [(t, t0 * math.exp(b * curve.x_of(t))) for t in TABLE]
    codes = [(t, 64 * p * 32e6) for t, p in table]
    tr = curve.trim((27.0, dict(codes)[27.0]), (110.0, dict(codes)[110.0]))
    assert tr.a == pytest.approx(math.log(64 * t0 * 32e6), abs=1e-12)
    assert tr.b == pytest.approx(b, rel=1e-12)
    e = curve.errors(table, t0, quantise=False)
    assert (e.trim_worst_c, e.trim_worst_at_c) == pytest.approx(curve.worst(list(residuals().items())), abs=1e-9)
    q = curve.errors(table, t0)
    assert q.trim_err_c < 0.1


@pytest.mark.parametrize("k", [1.01, 1 / 1.01])
def test_scaled_law_untrimmed_is_off_by_its_nominal(k):
    # T_NOM off by k: u = x - ln k, so the reading moves by -ln k / (dx/dtheta)
    t0 = 3.0e-6
    table = [(t, t0 * math.exp(curve.x_of(t))) for t in TABLE]
    res = residuals()
    un = curve.untrimmed(t0 * k)
    got = {t: curve.reading(64 * 32e6 * p, un) - t for t, p in table}
    for t in TABLE:
        assert got[t] == pytest.approx(res[t] - math.log(k) / dx_dtheta(t), abs=0.005), t
    e = curve.errors(table, t0 * k, quantise=False)
    assert (e.untrim_worst_c, e.untrim_worst_at_c) == curve.worst(list(got.items()))
    assert e.untrim_err_c == pytest.approx(1.3, abs=0.15)
    assert math.copysign(1, e.untrim_worst_c) == (1 if k > 1 else -1)
    assert e.trim_err_c < 0.01


@pytest.mark.parametrize("g, sign", [(1e-3, -1), (-1e-3, 1)])
def test_linear_term_leaves_the_chord_error(g, sign):
    # ln T gains g (theta - 27): B = 1 + 83 g / x110, and u - x = g (d - 83 x / x110) / B
    x110 = curve.x_of(110.0)
    bgain = 1 + 83 * g / x110
    res = residuals()
    expect = {t: res[t] + g * ((t - 27) - 83 * curve.x_of(t) / x110) / bgain / dx_dtheta(t) for t in TABLE}
    table = law_table(extra=lambda t: math.exp(g * (t - 27)))
    tr = curve.trim((27.0, 64 * 32e6 * table[27][1]), (110.0, 64 * 32e6 * table[110][1]))
    assert tr.b == pytest.approx(bgain, rel=1e-9)
    got = {t: curve.reading(64 * 32e6 * p, tr) - t for t, p in table}
    for t in TABLE:
        assert got[t] == pytest.approx(expect[t], abs=1e-3), t
    # errors of both signs; the larger absolute one has the sign given
    assert min(got.values()) < -0.02 and max(got.values()) > 0.02
    e = curve.errors(table, curve.period_s(27.0), quantise=False)
    assert math.copysign(1, e.trim_worst_c) == sign
    assert e.trim_err_c == max(abs(v) for v in got.values())
    assert e.trim_worst_at_c == 0.0
    assert e.trim_err_c == pytest.approx(0.129 if sign < 0 else 0.102, abs=0.005)


def test_doubled_period_reads_far_off_and_is_refused(tmp_path, capsys):
    table = law_table(extra=lambda t: 2.0 if t == 60 else 1.0)
    e = curve.errors(table, curve.period_s(27.0))
    assert e.trim_worst_at_c == 60.0
    assert e.trim_worst_c < -50
    assert e.untrim_worst_at_c == 60.0
    with pytest.raises(CurveError, match="does not fall"):
        curve.check_table(table)
    rc, vals, err = run_errors(capsys, write_table(tmp_path / "t.txt", table), 2.648)
    assert rc == 1 and not vals
    assert "does not fall" in err


def test_code_table_with_a_repeat_is_refused():
    codes = [(t, curve.code_of(p)) for t, p in law_table()] + [(60.0, 4000)]
    with pytest.raises(CurveError, match="twice"):
        curve.code_errors(codes, 2.648e-6)


def test_code_table_with_a_zero_code_is_refused():
    codes = [(t, 0 if t == 90.0 else curve.code_of(p)) for t, p in law_table()]
    with pytest.raises(CurveError, match="code 0 at 90 C"):
        curve.code_errors(codes, 2.648e-6)


def test_a_period_too_short_to_count_is_refused():
    with pytest.raises(CurveError, match="not a count"):
        curve.errors(law_table(), 2.648e-6, n=1, fclk=1.0)


def test_code_table_without_a_trim_point_is_refused():
    codes = [(t, curve.code_of(p)) for t, p in law_table() if t != 110.0]
    with pytest.raises(CurveError, match="110"):
        curve.code_errors(codes, 2.648e-6)


# ---- the command line ----------------------------------------------------------------------

@pytest.mark.parametrize("r_scale, dvbe27, trim_sign, untrim_sign", [
    (1.25, -0.02, 1, -1),  # a longer period reads colder
    (0.75, 0.02, -1, 1),
])
def test_errors_command(tmp_path, capsys, r_scale, dvbe27, trim_sign, untrim_sign):
    table = law_table(curve.Law(r_scale=r_scale, dvbe27=dvbe27))
    path = write_table(tmp_path / "t.txt", table[::-1], header="# a part off in R and Vbe27\n\n")
    with path.open("a") as f:
        f.write("\n# end\n")
    rc, vals, err = run_errors(capsys, path, curve.period_s(27.0) * 1e6)
    assert rc == 0, err
    e = curve.errors(table, curve.period_s(27.0))
    assert vals["trim_err_c"] == pytest.approx(e.trim_err_c, abs=1e-4)
    assert vals["trim_worst_c"] == pytest.approx(e.trim_worst_c, abs=1e-4)
    assert vals["trim_worst_at_c"] == e.trim_worst_at_c
    assert vals["untrim_err_c"] == pytest.approx(e.untrim_err_c, abs=1e-4)
    assert vals["untrim_worst_c"] == pytest.approx(e.untrim_worst_c, abs=1e-4)
    assert vals["untrim_worst_at_c"] == e.untrim_worst_at_c
    assert 0.1 < vals["trim_err_c"] < 0.4
    assert 15 < vals["untrim_err_c"] < 40
    assert math.copysign(1, vals["trim_worst_c"]) == trim_sign
    assert math.copysign(1, vals["untrim_worst_c"]) == untrim_sign


def test_errors_command_counts_n_periods(tmp_path, capsys):
    path = write_table(tmp_path / "t.txt", law_table())
    _, v64, _ = run_errors(capsys, path, curve.period_s(27.0) * 1e6)
    _, v4, _ = run_errors(capsys, path, curve.period_s(27.0) * 1e6, "--n", "4")
    # 4 periods quantise 16 times coarser: about 0.4 C a code
    assert v64["trim_err_c"] < 0.1
    assert v4["trim_err_c"] > 2 * v64["trim_err_c"]
    assert v4["trim_err_c"] < 1.5


def test_coeffs_command(capsys):
    assert curve.main(["coeffs"]) == 0
    vals = {k.strip(): float(v) for k, v in (ln.split("=") for ln in capsys.readouterr().out.splitlines())}
    for k, ck in enumerate(curve.fixed_curve()):
        assert vals[f"c{k}"] == pytest.approx(ck, rel=1e-8)
    assert vals["residual_c"] == pytest.approx(abs(curve.residual()[0]), abs=1e-5)


def test_script_runs():
    r = subprocess.run([sys.executable, str(CURVE), "coeffs"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.startswith("c0 = ")


def _gap(rows):
    return [r for r in rows if r[0] != 55.0]


def _no110(rows):
    return [r for r in rows if r[0] != 110.0]


def _repeat(rows):
    return rows + [(60.0, rows[60][1] * 1.001)]


def _zero(rows):
    return [(t, 0.0 if t == 80 else p) for t, p in rows]


def _negative(rows):
    return [(t, -p if t == 80 else p) for t, p in rows]


def _rising(rows):
    return [(t, rows[0][1] * 1.2 if t == 125 else p) for t, p in rows]


def _short(rows):
    return [r for r in rows if r[0] <= 124]


@pytest.mark.parametrize("spoil, why", [
    (_gap, "no period at 55 C"),
    (_no110, "no period at 110 C"),
    (_repeat, "60 C appears twice"),
    (_zero, "not positive"),
    (_negative, "not positive"),
    (_rising, "does not fall"),
    (_short, "no period at 125 C"),
])
def test_errors_command_refuses_a_bad_table(tmp_path, capsys, spoil, why):
    path = write_table(tmp_path / "t.txt", spoil(law_table()))
    rc, vals, err = run_errors(capsys, path, 2.648)
    assert rc == 1 and not vals
    assert why in err


@pytest.mark.parametrize("line, why", [
    ("27 abc\n", "not a number"),
    ("27\n", "1 fields"),
    ("27 2.6e-6 1\n", "3 fields"),
    ("27 nan\n", "NaN"),
    ("temp_c period_s\n", "not a number"),
])
def test_errors_command_refuses_a_garbled_line(tmp_path, capsys, line, why):
    path = write_table(tmp_path / "t.txt", law_table())
    with path.open("a") as f:
        f.write(line)
    rc, vals, err = run_errors(capsys, path, 2.648)
    assert rc == 1 and not vals
    assert why in err


def test_errors_command_refuses_a_missing_or_empty_file(tmp_path, capsys):
    rc, vals, err = run_errors(capsys, tmp_path / "none.txt", 2.648)
    assert rc == 1 and not vals and "no such table" in err
    (tmp_path / "empty.txt").write_text("# nothing\n")
    rc, vals, err = run_errors(capsys, tmp_path / "empty.txt", 2.648)
    assert rc == 1 and not vals and "no period at 0" in err


@pytest.mark.parametrize("tnom", ["0", "-2.6"])
def test_errors_command_refuses_a_non_positive_nominal(tmp_path, capsys, tnom):
    path = write_table(tmp_path / "t.txt", law_table())
    rc, vals, err = run_errors(capsys, path, float(tnom))
    assert rc == 1 and not vals and "not a period" in err
