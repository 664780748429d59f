#!/usr/bin/env python3

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

sys.path.insert(0, str(Path(__file__).parent))

import period  # noqa: E402
from period import WaveformError  # noqa: E402

N_PERIODS = 64
TCLK = 31.25e-9
SIGMAS = 3.0


def spectrum(path: Path, name: str) -> tuple[list[float], list[float]]:
    """(frequency, one-sided PSD) from a wrdata file of a noise spectrum in units/sqrt(Hz)."""
    w = period.read_wrdata(path, scale="frequency")
    f = w.t  # the scale column is the frequency
    v = w[name]
    if f[0] > 1.0 + 1e-9 or f[-1] < 1e8:
        raise WaveformError(f"{path}: the spectrum spans {f[0]:.3g}..{f[-1]:.3g} Hz, not 1 Hz..100 MHz")
    return f, [x * x for x in v]


def loglog(f: list[float], y: list[float], x: float) -> float:
    """Log-log interpolation of a positive spectrum (linear where a value is zero)."""
    if x <= f[0]:
        return y[0]
    if x >= f[-1]:
        return y[-1]
    lo, hi = 0, len(f) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f[mid] <= x:
            lo = mid
        else:
            hi = mid
    a, b = y[lo], y[hi]
    t = math.log(x / f[lo]) / math.log(f[hi] / f[lo])
    if a > 0 and b > 0:
        return math.exp(math.log(a) + t * (math.log(b) - math.log(a)))
    return a + t * (b - a)


def integrate(fn, fa: float, fb: float, n: int) -> float:
    """Trapezoidal integral over n equal steps."""
    h = (fb - fa) / n
    s = 0.5 * (fn(fa) + fn(fb)) + sum(fn(fa + k * h) for k in range(1, n))
    return s * h


def integrate_log(fn, fa: float, fb: float, per_decade: int = 200) -> float:
    """Trapezoidal integral on a logarithmic grid."""
    n = max(2, int(per_decade * math.log10(fb / fa)))
    xs = [fa * (fb / fa) ** (k / n) for k in range(n + 1)]
    ys = [fn(x) for x in xs]
    return sum(0.5 * (ys[k] + ys[k + 1]) * (xs[k + 1] - xs[k]) for k in range(n))


def crossing_sums(f: float, t: float, n: int) -> tuple[float, float]:
    """u = P_top + P_bottom and v = P_top - P_bottom, the amplitudes of the crossings' kernels.

    The count runs from a bottom crossing (a rise of up) over 2n half-periods, a crossing every
    t/2, tops and bottoms in turn. A half-period lasts (level it ends at - level it starts at) / s,
    so trip points moved by x_j move the n-period time by sum_j sigma_j w_j x_j / s: sigma_j +1 at
    a top and -1 at a bottom; w_j 2 inside, as a crossing ends one half-period and starts the
    next, and 1 at the two ends. Referred to the count's middle, with theta = pi f t:
        P_top    = sum over the n tops of 2 e^(i 2 pi f t_j)         = 2 sin(n theta) / sin(theta) = D
        P_bottom = sum over the n + 1 bottoms of w_j e^(i 2 pi f t_j) = D cos(theta)
        u = D (1 + cos theta) = 2 sin(n theta) / tan(theta / 2), 4n at 0 Hz
        v = D (1 - cos theta) = 2 sin(n theta) tan(theta / 2), zero at 0 Hz and as f^2 near it.
    A noise that shifts both trip points alike (the comparator's, the thresholds' common part)
    enters as sigma_j x, through v^2; one that widens the swing (half the thresholds'
    difference) enters every crossing alike, through u^2. Counting 2n crossings at weight 2, an
    end twice and the other not, would leave v^2 = 4 sin^2(n theta) / cos^2(theta / 2), f^2 near
    0 Hz: a drifting offset's slope would count.
    """
    th = math.pi * f * t
    sn = math.sin(th)
    d = 2.0 * n * math.cos(n * th) / math.cos(th) if abs(sn) < 1e-12 else 2.0 * math.sin(n * th) / sn
    c = math.cos(th)
    return d * (1.0 + c), d * (1.0 - c)


def crossing_variance(spectra, t: float, n: int, f_top: float) -> float:
    """s^2 times the variance of the n-period time from noise at the crossings: the integral of
    S_p u^2 + S_q v^2 + 2 S_pq u v from 1 Hz to f_top. spectra(f) gives (S_p, S_q, S_pq): the
    PSD of the part p that enters every crossing alike, of the part q that enters with the sign
    of the ramp (sigma_j), and the real part of their cross-spectrum. On a logarithmic grid inside
    the kernels' first lobe (below 1/(4 n t), where flicker lives), densely up to 20/t, where
    the lobes stand apart, and above that with the kernels' means 8n - 2 (u^2, v^2) and 2 (u v),
    the sums of the squared weights."""
    f_lobe, f_split = min(0.25 / (n * t), f_top), min(20.0 / t, f_top)

    def density(f: float) -> float:
        sp, sq, spq = spectra(f)
        u, v = crossing_sums(f, t, n)
        return sp * u * u + sq * v * v + 2.0 * spq * u * v

    def high(f: float) -> float:
        sp, sq, spq = spectra(f)
        return (8 * n - 2) * (sp + sq) + 4.0 * spq

    lobe = integrate_log(density, 1.0, f_lobe) if f_lobe > 1.0 else 0.0
    mid = integrate(density, f_lobe, f_split, int(40 * n * (f_split - f_lobe) * t) + 10)
    above = integrate_log(high, f_split, f_top) if f_top > f_split else 0.0
    return lobe + mid + above


def current_variance(s_of_f, tau: float, f_top: float) -> float:
    """Integral of S(f) sinc^2(pi f tau) df from 1 Hz to f_top: on a logarithmic grid inside the
    main lobe (below 1/(4 tau)), densely up to 50/tau, logarithmically above."""

    def sinc2(f: float) -> float:
        x = math.pi * f * tau
        return 1.0 if x == 0 else (math.sin(x) / x) ** 2

    f_lobe, f_split = min(0.25 / tau, f_top), min(50.0 / tau, f_top)
    lobe = integrate_log(lambda f: s_of_f(f) * sinc2(f), 1.0, f_lobe) if f_lobe > 1.0 else 0.0
    mid = integrate(lambda f: s_of_f(f) * sinc2(f), f_lobe, f_split, 4000)
    high = integrate_log(lambda f: s_of_f(f) * sinc2(f), f_split, f_top) if f_top > f_split else 0.0
    return lobe + mid + high


def period_and_slope(v: dict[str, float]) -> tuple[float, float, float, float]:
    """CT, I0, T = 2 CT Vsw / I0 and dT/T per C, from the bench's three operating points.

    The points at -2 C and +2 C must be the running sensor's: a swing or a current more than
    10 % from the centre's means that the solver found another state there. The core's current
    (R's) from the noise and ac runs' own operating points must be the centre's within 5 %; the
    mirror's source, a copy, may differ from it by the copy's ratio.
    """
    ct = 1e-12 * v["ct_pf"]
    i0 = 1e-6 * v["i0_src_ua"]
    if i0 <= 0 or v["vswing_v"] <= 0 or ct <= 0:
        raise WaveformError(f"I0 {i0:.3g} A, swing {v['vswing_v']:.3g} V, CT {ct:.3g} F: not an operating sensor")
    for tag in ("i0_noise_ua", "i0_ac_ua"):
        if not 0.95 < v[tag] / v["i0_core_ua"] < 1.05:
            raise WaveformError(f"{tag} {v[tag]:.3g} uA: the noise or ac run did not find the running core")
    for tag, sw, cur in (("-2 C", v["vsw_minus_v"], v["i0_minus_ua"]),
                         ("+2 C", v["vsw_plus_v"], v["i0_plus_ua"])):
        if not (0.9 < sw / v["vswing_v"] < 1.1 and 0.9 < cur / v["i0_src_ua"] < 1.1):
            raise WaveformError(f"the operating point at {tag} is not the running sensor's: "
                                f"swing {sw:.3g} V, I0 {cur:.3g} uA")
    t = 2.0 * ct * v["vswing_v"] / i0
    tm = v["vsw_minus_v"] / v["i0_minus_ua"]
    tp = v["vsw_plus_v"] / v["i0_plus_ua"]
    slope = math.log(tp / tm) / 4.0
    if slope == 0:
        raise WaveformError("the period does not change with temperature")
    return ct, i0, t, slope


@dataclass
class Spectra:
    """The noise bench's spectra as functions of f (one-sided PSDs), and its operating point."""
    t: float
    i0: float
    ramp: float
    slope: float
    f_top: float
    vh: Callable[[float], float]
    vl: Callable[[float], float]
    vd: Callable[[float], float]
    cmp: Callable[[float], float]
    isrc: Callable[[float], float]
    isnk: Callable[[float], float]
    isum: Callable[[float], float]
    h2: Callable[[float], float]


def load(d: Path) -> Spectra:
    """What benches/noise.sp wrote in the run folder d."""
    v = period.log_values(d, ["vswing_v", "i0_src_ua", "i0_core_ua", "ct_pf", "vsw_minus_v",
                              "i0_minus_ua", "vsw_plus_v", "i0_plus_ua", "i0_noise_ua", "i0_ac_ua"])
    ct, i0, t, slope = period_and_slope(v)
    tops = []

    def psd(name: str, col: str = "onoise_spectrum") -> Callable[[float], float]:
        f, y = spectrum(d / name, col)
        tops.append(f[-1])
        return lambda x: loglog(f, y, x)

    g = period.read_wrdata(d / "gain_cmp.txt", scale="frequency")
    fg, gab = g.t, g["gab"]
    g0 = gab[0]
    if g0 <= 0:
        raise WaveformError("the comparator's first stage has no gain at its trip point")
    if max(gab) > 2.0 * g0:
        raise WaveformError("the comparator's first-stage gain rises with frequency: it is not at a linear "
                            "operating point, so its noise cannot be referred to its input")
    vh, vl, vd = psd("noise_vh.txt"), psd("noise_vl.txt"), psd("noise_vd.txt")
    isrc, isnk, isum = psd("noise_isrc.txt"), psd("noise_isnk.txt"), psd("noise_isum.txt")
    s_cmp_out = psd("noise_cmp.txt")
    return Spectra(t=t, i0=i0, ramp=i0 / ct, slope=slope, f_top=min(tops), vh=vh, vl=vl, vd=vd,
                   # input-referred: the first stage's output noise over its DC gain
                   cmp=lambda x: s_cmp_out(x) / g0 ** 2,
                   isrc=isrc, isnk=isnk, isum=isum,
                   # the comparator's own roll-off, normalised
                   h2=lambda x: min(1.0, (loglog(fg, gab, x) / g0) ** 2))


def variances(sp: Spectra, f_top: float, n: int = N_PERIODS) -> dict[str, float]:
    """Variances of the n-period time, s^2, from each source, integrated from 1 Hz to f_top."""
    t, nt = sp.t, n * sp.t

    def thresholds(f: float) -> tuple[float, float, float]:
        h = sp.h2(f)
        sh, sl, sd = sp.vh(f) * h, sp.vl(f) * h, sp.vd(f) * h
        sc = max(0.0, (2.0 * (sh + sl) - sd) / 4.0)  # S_vh + S_vl = 2 S_c + S_d / 2
        # p = d / 2, q = c; Re S_dc = (S_vh - S_vl) / 2, whatever the phase of S_hl
        return sd / 4.0, sc, (sh - sl) / 4.0

    def mean_current(f: float) -> float:  # S of (i_src + i_snk) / 2
        return sp.isum(f) / 4.0

    def half_difference(f: float) -> tuple[float, float, float]:  # (i_src - i_snk) / 2, integrated
        s_delta = max(0.0, 0.5 * (sp.isrc(f) + sp.isnk(f)) - mean_current(f))
        return 0.0, s_delta / (2.0 * math.pi * f) ** 2, 0.0

    return {
        "vth": crossing_variance(thresholds, t, n, f_top) / sp.ramp ** 2,
        "cmp": crossing_variance(lambda f: (0.0, sp.cmp(f), 0.0), t, n, f_top) / sp.ramp ** 2,
        "i": ((nt / sp.i0) ** 2 * current_variance(mean_current, nt, f_top)
              + crossing_variance(half_difference, t, n, f_top) / sp.i0 ** 2),
    }


def main() -> int:
    """Resolution of one 64-period conversion, 3 sigma in C, from what benches/noise.sp wrote.

    A trip point moved by x at a crossing ends one half-period and starts the next
    (crossing_sums). Over N periods of ramp slope s, the comparator's input-referred noise, the
    same source of the same sign at both thresholds, adds integral S_cmp v^2 df / s^2, whose
    kernel is zero at 0 Hz: its flicker and offset cancel. Of the thresholds, d = vh - vl enters
    every crossing alike, through u^2 / 4 (4 N^2 at 0 Hz: each period 2 d / s longer), their
    common part c through v^2, with a cross term from S_vh - S_vl; all through the comparator's
    roll-off. The currents enter as the error of their mean over N T, (N T / I0)^2 * integral
    S_m sinc^2(pi f N T) df with S_m the PSD of (i_src + i_snk) / 2, and their half difference,
    which turns with the ramp, through v^2 / (2 pi f)^2 / I0^2. The count adds Tclk / sqrt(6).
    T = 2 CT Vsw / I0 leaves out the comparator's delays, so it reads 3.6 % short at tt. All of
    it is an estimate from .noise at operating points, integrated from 1 Hz; make
    noise-transient checks it (docs/resolution.md).
    """
    try:
        sp = load(period.run_dir())
        var = variances(sp, sp.f_top)
        nt = N_PERIODS * sp.t

        def in_c(x: float) -> float:
            return SIGMAS * math.sqrt(x) / nt / abs(sp.slope)

        noise_c = in_c(sum(var.values()))
        quant_c = SIGMAS * TCLK / math.sqrt(6.0) / (nt * abs(sp.slope))
        print("note: every figure below is an estimate from .noise at operating points, not a noise transient")
        print(f"period_us = {sp.t * 1e6:.5f}")
        print(f"slope_pct_per_c = {sp.slope * 100:.5f}")
        print(f"noise_vth_c = {in_c(var['vth']):.5f}")
        print(f"noise_cmp_c = {in_c(var['cmp']):.5f}")
        print(f"noise_i_c = {in_c(var['i']):.5f}")
        print(f"noise_c = {noise_c:.5f}")
        print(f"quant_c = {quant_c:.5f}")
        print(f"res_c = {math.hypot(noise_c, quant_c):.5f}")
    except WaveformError as e:
        print(f"noise_est.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
