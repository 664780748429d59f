#!/usr/bin/env python3

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

# THE FIXED CURVE
# The core charges and discharges CT between VL = Vbe and VH = 2 Vbe with I0 = UT ln 20 / R, so
#     T = 2 CT Vbe R / (UT ln 20),   UT = k theta / q   (theta in K).
# R is rhigh, R = R27 r, r = 1 + tc1 d + tc2 d^2, d = theta - 27 C. Vbe is the npn13G2's at
# the PTAT bias I = I27 (theta / theta27) / r, by the VBIC law
#     Vbe = NF UT ln(I / IS(theta)),  IS(theta) = IS (theta/THN)^(XIS/NF) exp(-EA (1 - theta/THN) / (NF UT)),
# which, with THN = theta27, is
#     Vbe = NF UT [ln(I27 / IS) + (1 - XIS/NF) ln(theta/THN) - ln r] + EA (1 - theta/THN).
# CT and R27 are constants, so ln T = ln Vbe + ln r - ln theta + const, and term by term
#     d ln T / d theta = (dVbe/d theta) / Vbe  +  (tc1 + 2 tc2 d) / r  -  1 / theta
#     dVbe/d theta at 27 C = (Vbe27 - EA) / theta27 + (NF - XIS) k/q - NF UT27 tc1.
# At 27 C, with Vbe27 = 0.6621 V at 1 uA and dVbe/d theta = -1.362 mV/K, the three terms are
#     -0.206 %/C (Vbe)  -0.230 %/C (rhigh tc1)  -0.333 %/C (1/theta)  = -0.769 %/C.
# None of them is constant: Vbe's slope over Vbe grows as Vbe falls, tc2 and the log of r bend
# the rhigh term, and 1/theta falls by two fifths from -40 to 125 C. So the curve is read in
# x = ln(T / T27): theta = c0 + c1 x + c2 x^2 + c3 x^3, least squares over -40..125 C in 1 C
# steps, from the constants below alone. The cubic leaves 0.006 C. A cubic fitted to the
# 1/theta term alone, with Vbe and R taken flat, reads this law 3.4 C off over 0..125 C even
# after the trim below: the Vbe and rhigh terms more than double the slope, and ln T bends a
# tenth as much for its slope (d2 ln T/d theta2 over its slope squared, at 27 C).
# A part differs from the nominal law in scale and in its Vbe. Its R and CT scale T, an offset
# in ln code. Its IS, and its R through the bias, shift Vbe by a PTAT part, dV theta/theta27,
# which to first order adds an offset and a slope to ln Vbe: an offset and a gain of ln code.
# The two-point trim at 27 and 110 C takes out both, u = (ln code - A) / B; what remains is the
# second order of the Vbe shift, the cubic's residual and the code's quantisation: R off by
# 25 % and Vbe27 by 20 mV, either way, leave at most 0.23 C over 0..125 C at 64 periods.

KB_Q = 8.617333262e-5  # k/q, V/K
KELVIN = 273.15
THETA27 = 27.0

# rhigh model card
RHIGH_TC1 = -2300e-6  # 1/K
RHIGH_TC2 = 2.1e-6    # 1/K^2

# npn13G2 model card, VBIC, Nx = 1, tnom 27 C
NPN_IS = 4.81e-17 * 0.25  # A
NPN_NF = 1.018
NPN_XIS = 2.30
NPN_EA = 1.056   # eV
NPN_THN = 300.15  # K

# core's I0 at 27 C
I27 = 1e-6  # A

FIT_LO_C = -40
FIT_HI_C = 125
TRIM_LO_C = 27.0
TRIM_HI_C = 110.0
TABLE_LO_C = 0
TABLE_HI_C = 125
N_PERIODS = 64
FCLK = 32e6
CT = 2e-12  # F; it cancels in x


class CurveError(Exception):
    """A table, a code or a trim that cannot give a reading."""


@dataclass(frozen=True)
class Law:
    """The period law's constants; the defaults are the kit's. r_scale stretches R (and so
    lowers the bias); dvbe27 shifts Vbe at 27 C through IS."""
    tc1: float = RHIGH_TC1
    tc2: float = RHIGH_TC2
    is_: float = NPN_IS
    nf: float = NPN_NF
    xis: float = NPN_XIS
    ea: float = NPN_EA
    thn: float = NPN_THN
    i27: float = I27
    r_scale: float = 1.0
    dvbe27: float = 0.0


NOMINAL = Law()


def r_rel(theta_c: float, law: Law = NOMINAL) -> float:
    d = theta_c - THETA27
    return 1 + law.tc1 * d + law.tc2 * d * d


def bias(theta_c: float, law: Law = NOMINAL) -> float:
    tk = theta_c + KELVIN
    return law.i27 * tk / (THETA27 + KELVIN) / (law.r_scale * r_rel(theta_c, law))


def vbe(theta_c: float, law: Law = NOMINAL) -> float:
    tk = theta_c + KELVIN
    ut = KB_Q * tk
    is0 = law.is_ * math.exp(-law.dvbe27 / (law.nf * KB_Q * (THETA27 + KELVIN)))
    is_t = is0 * (tk / law.thn) ** (law.xis / law.nf) * math.exp(-law.ea * (1 - tk / law.thn) / (law.nf * ut))
    return law.nf * ut * math.log(bias(theta_c, law) / is_t)


def period_s(theta_c: float, law: Law = NOMINAL, ct: float = CT) -> float:
    """T = 2 CT Vbe / I0, I0 = UT ln 20 / R being the same PTAT current that biases Vbe."""
    return 2 * ct * vbe(theta_c, law) / bias(theta_c, law)


def x_of(theta_c: float, law: Law = NOMINAL) -> float:
    return math.log(period_s(theta_c, law) / period_s(THETA27, law))


def slope_terms(law: Law = NOMINAL) -> dict[str, float]:
    """d ln T / d theta at 27 C, term by term, 1/C."""
    tk = THETA27 + KELVIN
    v27 = vbe(THETA27, law)
    dv = (v27 - law.ea) / tk + (law.nf - law.xis) * KB_Q - law.nf * KB_Q * tk * law.tc1
    terms = {"vbe": dv / v27, "r": law.tc1, "ut": -1 / tk}
    terms["total"] = sum(terms.values())
    return terms


def solve(m: list[list[float]], v: list[float]) -> list[float]:
    """Gaussian elimination with partial pivoting."""
    n = len(v)
    a = [row[:] + [b] for row, b in zip(m, v)]
    for k in range(n):
        p = max(range(k, n), key=lambda i: abs(a[i][k]))
        if a[p][k] == 0:
            raise CurveError("singular least-squares system")
        a[k], a[p] = a[p], a[k]
        for i in range(k + 1, n):
            f = a[i][k] / a[k][k]
            for j in range(k, n + 1):
                a[i][j] -= f * a[k][j]
    out = [0.0] * n
    for k in reversed(range(n)):
        out[k] = (a[k][n] - sum(a[k][j] * out[j] for j in range(k + 1, n))) / a[k][k]
    return out


def fit_cubic(xs: list[float], ys: list[float]) -> tuple[float, float, float, float]:
    if len(xs) < 4 or len(set(xs)) < 4:
        raise CurveError("fewer than four distinct points for a cubic")
    rows = [[x ** j for j in range(4)] for x in xs]
    m = [[sum(r[i] * r[j] for r in rows) for j in range(4)] for i in range(4)]
    v = [sum(r[i] * y for r, y in zip(rows, ys)) for i in range(4)]
    c = solve(m, v)
    return c[0], c[1], c[2], c[3]


def cubic(c: tuple[float, ...], u: float) -> float:
    return c[0] + u * (c[1] + u * (c[2] + u * c[3]))


def curve_for(law: Law) -> tuple[float, float, float, float]:
    temps = list(range(FIT_LO_C, FIT_HI_C + 1))
    return fit_cubic([x_of(t, law) for t in temps], [float(t) for t in temps])


@lru_cache(maxsize=None)
def fixed_curve() -> tuple[float, float, float, float]:
    """c0..c3 of the fixed curve, from the kit's constants."""
    return curve_for(NOMINAL)


def residual(c: tuple[float, ...] | None = None, law: Law = NOMINAL,
             lo: int = FIT_LO_C, hi: int = FIT_HI_C) -> tuple[float, float]:
    """The cubic's signed worst residual over lo..hi C and where, for the law's own x."""
    c = fixed_curve() if c is None else c
    return worst([(float(t), cubic(c, x_of(t, law)) - t) for t in range(lo, hi + 1)])


def worst(errs: list[tuple[float, float]]) -> tuple[float, float]:
    """(signed error, temperature) of the largest absolute error; the first of equals."""
    if not errs:
        raise CurveError("no error to take the worst of")
    at, e = errs[0]
    for t, x in errs[1:]:
        if abs(x) > abs(e):
            at, e = t, x
    return e, at


# ---- codes and the trim --------------------------------------------------------------------

def code_of(period: float, n: int = N_PERIODS, fclk: float = FCLK) -> int:
    """The count of n periods of fclk, rounded half up."""
    return math.floor(n * period * fclk + 0.5)


@dataclass(frozen=True)
class Trim:
    a: float
    b: float


def untrimmed(t_nom_s: float, n: int = N_PERIODS, fclk: float = FCLK) -> Trim:
    if not t_nom_s > 0:
        raise CurveError(f"nominal period {t_nom_s:.4g} s: not a period")
    return Trim(math.log(n * t_nom_s * fclk), 1.0)


def trim(p: tuple[float, float], q: tuple[float, float], law: Law = NOMINAL) -> Trim:
    """Two-point trim from two (theta, code) pairs, in either order; at 27 and 110 C it is
    A = ln code27, B = (ln code110 - ln code27) / x(110 C)."""
    for theta, code in (p, q):
        if not code > 0:
            raise CurveError(f"trim code {code} at {theta:g} C: not a count")
    (ta, ca), (tb, cb) = sorted([p, q])
    if tb - ta < 1e-9:
        raise CurveError(f"both trim points are at {ta:g} C")
    if ca == cb:
        raise CurveError(f"equal trim codes {ca} at {ta:g} and {tb:g} C: no gain")
    xa, xb = x_of(ta, law), x_of(tb, law)
    b = (math.log(ca) - math.log(cb)) / (xa - xb)
    if b <= 0:
        raise CurveError(f"trim code {cb} at {tb:g} C is above {ca} at {ta:g} C: the period must fall "
                         "with temperature")
    return Trim(math.log(ca) - b * xa, b)


def reading(code: float, t: Trim, c: tuple[float, ...] | None = None) -> float:
    """A part's temperature from its code, C."""
    if not code > 0:
        raise CurveError(f"code {code}: not a count")
    return cubic(fixed_curve() if c is None else c, (math.log(code) - t.a) / t.b)


@dataclass(frozen=True)
class Errors:
    trim_worst_c: float  # signed, the largest absolute
    trim_worst_at_c: float
    untrim_worst_c: float
    untrim_worst_at_c: float

    @property
    def trim_err_c(self) -> float:
        return abs(self.trim_worst_c)

    @property
    def untrim_err_c(self) -> float:
        return abs(self.untrim_worst_c)


def code_errors(codes: list[tuple[float, float]], t_nom_s: float, n: int = N_PERIODS,
                fclk: float = FCLK) -> Errors:
    """Worst reading errors over a table of (theta, code), trimmed at 27 and 110 C from the
    table's own codes, and untrimmed against t_nom_s."""
    by_theta = dict(codes)
    if len(by_theta) != len(codes):
        raise CurveError("a temperature appears twice in the table")
    for theta in (TRIM_LO_C, TRIM_HI_C):
        if theta not in by_theta:
            raise CurveError(f"no code at the trim point {theta:g} C")
    for theta, k in codes:
        if not k > 0:
            raise CurveError(f"code {k} at {theta:g} C: not a count")
    tr = trim((TRIM_LO_C, by_theta[TRIM_LO_C]), (TRIM_HI_C, by_theta[TRIM_HI_C]))
    un = untrimmed(t_nom_s, n, fclk)
    e_tr, at_tr = worst([(theta, reading(k, tr) - theta) for theta, k in codes])
    e_un, at_un = worst([(theta, reading(k, un) - theta) for theta, k in codes])
    return Errors(e_tr, at_tr, e_un, at_un)


def errors(table: list[tuple[float, float]], t_nom_s: float, n: int = N_PERIODS, fclk: float = FCLK,
           quantise: bool = True) -> Errors:
    """code_errors of a table of (theta, period); quantise=False keeps n T fclk unrounded."""
    codes = [(theta, code_of(p, n, fclk) if quantise else n * p * fclk) for theta, p in table]
    return code_errors(codes, t_nom_s, n, fclk)


# ---- the table file ------------------------------------------------------------------------

def read_table(path: str | Path) -> list[tuple[float, float]]:
    """Lines 'temp_c period_s'; blank lines and '#' comments allowed."""
    p = Path(path)
    if not p.is_file():
        raise CurveError(f"{p}: no such table")
    rows: list[tuple[float, float]] = []
    for k, ln in enumerate(p.read_text(errors="replace").splitlines(), start=1):
        s = ln.split("#", 1)[0].strip()
        if not s:
            continue
        fields = s.split()
        if len(fields) != 2:
            raise CurveError(f"{p}:{k}: {len(fields)} fields, expected 'temp_c period_s': {ln[:80]!r}")
        try:
            theta, per = float(fields[0]), float(fields[1])
        except ValueError:
            raise CurveError(f"{p}:{k}: a field is not a number: {ln[:80]!r}") from None
        if not (math.isfinite(theta) and math.isfinite(per)):
            raise CurveError(f"{p}:{k}: NaN or infinite value")
        if per <= 0:
            raise CurveError(f"{p}:{k}: period {per:.6g} s at {theta:g} C is not positive")
        rows.append((theta, per))
    check_table(rows, str(p))
    return rows


def check_table(rows: list[tuple[float, float]], where: str = "table") -> None:
    """Every whole degree from 0 to 125 C once, no temperature twice, the period falling."""
    rows = sorted(rows)
    for (ta, _), (tb, _) in zip(rows, rows[1:]):
        if tb - ta < 1e-9:
            raise CurveError(f"{where}: {ta:g} C appears twice")
    have = {round(t) for t, _ in rows if abs(t - round(t)) < 1e-9}
    gaps = [t for t in range(TABLE_LO_C, TABLE_HI_C + 1) if t not in have]
    if gaps:
        shown = ", ".join(f"{t}" for t in gaps[:8]) + (" ..." if len(gaps) > 8 else "")
        raise CurveError(f"{where}: no period at {shown} C (every whole degree from "
                         f"{TABLE_LO_C} to {TABLE_HI_C} C is needed)")
    for (ta, pa), (tb, pb) in zip(rows, rows[1:]):
        if pb >= pa:
            raise CurveError(f"{where}: the period does not fall with temperature: {pa * 1e6:.6g} us "
                             f"at {ta:g} C, {pb * 1e6:.6g} us at {tb:g} C")


# ---- subcommands ---------------------------------------------------------------------------

def cmd_coeffs(a: argparse.Namespace) -> None:
    c = fixed_curve()
    for k, ck in enumerate(c):
        print(f"c{k} = {ck:.9g}")
    e, at = residual(c)
    print(f"residual_c = {abs(e):.5f}")
    print(f"residual_worst_c = {e:+.5f}")
    print(f"residual_at_c = {at:g}")
    s = slope_terms()
    print(f"vbe27_v = {vbe(THETA27):.5f}")
    for name in ("vbe", "r", "ut", "total"):
        print(f"slope_{name}_pct_per_c = {100 * s[name]:.5f}")


def cmd_errors(a: argparse.Namespace) -> None:
    if not a.tnom_us > 0:
        raise CurveError(f"--tnom-us {a.tnom_us:g}: not a period")
    if a.n < 1 or not a.fclk > 0:
        raise CurveError(f"--n {a.n} and --fclk {a.fclk:g}: not a count")
    table = read_table(a.file)
    e = errors(table, a.tnom_us * 1e-6, a.n, a.fclk)
    print(f"trim_err_c = {e.trim_err_c:.4f}")
    print(f"untrim_err_c = {e.untrim_err_c:.4f}")
    print(f"trim_worst_c = {e.trim_worst_c:+.4f}")
    print(f"trim_worst_at_c = {e.trim_worst_at_c:g}")
    print(f"untrim_worst_c = {e.untrim_worst_c:+.4f}")
    print(f"untrim_worst_at_c = {e.untrim_worst_at_c:g}")


def cmd_trim(a: argparse.Namespace) -> None:
    """A and B from two trim points at any two temperatures, and each point's x."""
    t = trim((a.theta_a, a.code_a), (a.theta_b, a.code_b))
    print(f"x_a = {x_of(a.theta_a):.6f}")
    print(f"x_b = {x_of(a.theta_b):.6f}")
    print(f"a = {t.a:.9f}")
    print(f"b = {t.b:.9f}")


def trim_gains(theta_c: float, ta: float = TRIM_LO_C, tb: float = TRIM_HI_C,
               step: float = 0.01) -> tuple[float, float]:
    """d reading / d error of each trim point's reference temperature, at theta_c: a part held at
    ta + e while it is taken to be at ta. The nominal law's codes, unrounded."""
    def code(th: float) -> float:
        return N_PERIODS * period_s(th) * FCLK

    def read(ea: float, eb: float) -> float:
        return reading(code(theta_c), trim((ta, code(ta + ea)), (tb, code(tb + eb))))

    r0 = read(0.0, 0.0)
    return (read(step, 0.0) - r0) / step, (read(0.0, step) - r0) / step


def cmd_gains(a: argparse.Namespace) -> None:
    for th in a.theta:
        ga, gb = trim_gains(th, a.ta, a.tb)
        print(f"{th:g} C: {ga:+.3f} x error at {a.ta:g} C, {gb:+.3f} x error at {a.tb:g} C, "
              f"{math.hypot(ga, gb):.3f} x a code noise alike at both")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="tareperiod's fixed curve and two-point trim")
    sub = ap.add_subparsers(dest="cmd", required=True)

    s = sub.add_parser("coeffs", help="c0..c3 of the fixed curve and its residual over -40..125 C")
    s.set_defaults(fn=cmd_coeffs)

    s = sub.add_parser("errors", help="trim_err_c and untrim_err_c over every row of a table of periods")
    s.add_argument("file", help="lines 'temp_c period_s', every whole degree from 0 to 125 C")
    s.add_argument("--tnom-us", type=float, required=True, help="nominal period at 27 C, us")
    s.add_argument("--n", type=int, default=N_PERIODS, help="periods counted")
    s.add_argument("--fclk", type=float, default=FCLK)
    s.set_defaults(fn=cmd_errors)

    s = sub.add_parser("trim", help="A and B from two (temperature, 64-period code) points")
    s.add_argument("theta_a", type=float)
    s.add_argument("code_a", type=float)
    s.add_argument("theta_b", type=float)
    s.add_argument("code_b", type=float)
    s.set_defaults(fn=cmd_trim)

    s = sub.add_parser("gains", help="how the trim points' temperature errors reach a reading")
    s.add_argument("theta", type=float, nargs="+", help="temperatures to read at, C")
    s.add_argument("--ta", type=float, default=TRIM_LO_C)
    s.add_argument("--tb", type=float, default=TRIM_HI_C)
    s.set_defaults(fn=cmd_gains)

    a = ap.parse_args(argv)
    try:
        a.fn(a)
    except CurveError as e:
        print(f"curve.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
