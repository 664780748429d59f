#!/usr/bin/env python3
"""The datasheet's plots: transfer curve, trimmed error and one conversion's timing."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import curve  # noqa: E402
import period  # noqa: E402
from curve import CurveError  # noqa: E402
from period import WaveformError  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "#1f4e9c", "slow": "#2e8b57", "fast": "#c0392b"}
TEMPS = [float(t) for t in range(-40, 126)]
TRIM_LIMIT_C = 2.0
SYNC_CLKS = 4  # osc_lv rise to COUNT, at most
LANE = 1.5  # timing lanes, in VDD_CORE
CONV4_COLUMNS = {"osc": "osc_lv", "cnt": "COUNT", "en": "en_lv", "dn": "done", "bsy": "busy"}

# Fixed size and dpi; no software tag, so the PNG is the same on every run.
FIG_W, FIG_H, DPI = 6.4, 3.8, 100
PNG_META = {"Software": None}


class PlotError(Exception):
    """An input that cannot be plotted."""


# ---- the transfer curves -------------------------------------------------------------------

@dataclass(frozen=True)
class Curve:
    corner: str
    temps: list[float]
    periods: list[float]
    codes: list[int]
    readings: list[float]

    def code_at(self, theta: float) -> int:
        return self.codes[self.temps.index(theta)]


def read_curve(path: Path, corner: str) -> Curve:
    """A model_records curve file: a comment line, then 'temp_c period_s code64 trimmed_reading_c'
    at every whole degree from -40 to 125 C."""
    if not path.is_file():
        raise PlotError(f"{path}: no curve for corner {corner}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path}:1: expected a comment line naming the run")
    temps: list[float] = []
    periods: list[float] = []
    codes: list[int] = []
    readings: list[float] = []
    for k, ln in enumerate(lines[1:], start=2):
        if not ln.strip():
            continue
        f = ln.split()
        if len(f) != 4:
            raise PlotError(f"{path}:{k}: {len(f)} fields, expected 'temp_c period_s code64 "
                            f"trimmed_reading_c': {ln[:80]!r}")
        try:
            t, p, c, r = float(f[0]), float(f[1]), int(f[2]), float(f[3])
        except ValueError:
            raise PlotError(f"{path}:{k}: a field is not a number: {ln[:80]!r}") from None
        if not all(math.isfinite(x) for x in (t, p, r)):
            raise PlotError(f"{path}:{k}: NaN or infinite value")
        if not p > 0 or c <= 0:
            raise PlotError(f"{path}:{k}: period {p:.6g} s, code {c}: not a period and a count")
        # p is written to nine digits: a code at a half may round either way
        if abs(c - curve.N_PERIODS * p * curve.FCLK) > 0.5 + 1e-6:
            raise PlotError(f"{path}:{k}: code64 {c} is not 64 periods of {p:.6g} s at 32 MHz "
                            f"({curve.code_of(p)})")
        temps.append(t)
        periods.append(p)
        codes.append(c)
        readings.append(r)
    if temps != TEMPS:
        raise PlotError(f"{path}: temperatures are not -40 to 125 C in 1 C steps")
    for ta, ca, tb, cb in zip(temps, codes, temps[1:], codes[1:]):
        if cb >= ca:
            raise PlotError(f"{path}: code64 does not fall with temperature: {ca} at {ta:g} C, "
                            f"{cb} at {tb:g} C")
    cv = Curve(corner, temps, periods, codes, readings)
    check_readings(cv, path)
    return cv


def check_readings(cv: Curve, path: Path) -> None:
    """The readings must be the codes read through the fixed curve, trimmed at 27 and 110 C."""
    tr = curve.trim((curve.TRIM_LO_C, cv.code_at(curve.TRIM_LO_C)),
                    (curve.TRIM_HI_C, cv.code_at(curve.TRIM_HI_C)))
    for t, c, r in zip(cv.temps, cv.codes, cv.readings):
        want = curve.reading(c, tr)
        if abs(r - want) > 1e-3:
            raise PlotError(f"{path}: reading {r:.4f} C at {t:g} C; code {c} through the trimmed "
                            f"fixed curve reads {want:.4f} C")


def read_curves(folder: Path) -> dict[str, Curve]:
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder of curves")
    return {c: read_curve(folder / f"curve_{c}.txt", c) for c in CORNERS}


def trim_errors(cv: Curve, lo: float, hi: float) -> list[tuple[float, float]]:
    """(theta, trimmed reading - theta) over lo..hi C."""
    return [(t, r - t) for t, r in zip(cv.temps, cv.readings) if lo <= t <= hi]


# ---- one conversion ------------------------------------------------------------------------

@dataclass(frozen=True)
class Conversion:
    w: period.Waveform
    vcore: float
    code: int
    t_en: float      # en_lv rises
    t_arm: float     # settling ends
    t_count: float   # COUNT begins
    t_end: float     # COUNT ends
    t_done: float    # done rises
    t_en_off: float  # en_lv falls
    t_off: float     # busy falls: power-down over
    periods: list[float]  # counted osc_lv periods


def edges_of(w: period.Waveform, name: str, level: float, after: float = 0.0) -> tuple[list[float], list[float]]:
    e = [x for x in period.crossings(w.t, w[name], level) if x[0] >= after]
    return [t for t, d in e if d > 0], [t for t, d in e if d < 0]


def one_pulse(w: period.Waveform, name: str, level: float, after: float) -> tuple[float, float]:
    up, down = edges_of(w, name, level, after)
    if len(up) != 1 or len(down) != 1 or down[0] <= up[0]:
        raise PlotError(f"{CONV4_COLUMNS[name]} ({name}): expected one pulse after {after * 1e6:.3f} us, "
                        f"found {len(up)} rising and {len(down)} falling edges")
    return up[0], down[0]


def read_conversion(folder: Path, n: int, tclk: float, settle_clks: int) -> Conversion:
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such conv4 run folder")
    vals = period.log_values(folder, ["code", "done_seen", "err", "tstop_s"])
    if vals["done_seen"] != 1 or vals["err"] != 0:
        raise PlotError(f"{folder / 'run.log'}: done_seen = {vals['done_seen']:g}, err = {vals['err']:g}: "
                        "not a finished conversion")
    w = period.read_wrdata(folder / "conv4.txt", vals["tstop_s"])
    missing = [f"{c} ({s})" for c, s in CONV4_COLUMNS.items() if c not in w.cols]
    if missing:
        raise PlotError(f"{folder / 'conv4.txt'}: no column {', '.join(missing)}; it has "
                        f"{' '.join(w.names)}")
    vcore = max(w["en"])
    if not vcore > 0.5:
        raise PlotError(f"en_lv never rises (its highest is {vcore:.3g} V)")
    half = vcore / 2

    # en_lv, COUNT and done once each; done before reset is undefined and the bridge reads it low
    t_en, t_en_off = one_pulse(w, "en", half, 0.0)
    t_count, t_end = one_pulse(w, "cnt", half, t_en)
    t_done, _ = one_pulse(w, "dn", half, t_en)
    # busy is also high for the power-down after reset, before en_lv
    _, b_down = edges_of(w, "bsy", half, t_done)
    if not b_down:
        raise PlotError(f"busy does not fall after done at {t_done * 1e6:.3f} us: the run ends in power-down")
    t_arm = t_en + settle_clks * tclk
    order = [("en_lv rises", t_en), ("settling ends", t_arm), ("COUNT begins", t_count),
             ("COUNT ends", t_end), ("busy falls", b_down[0])]
    for (na, ta), (nb, tb) in zip(order, order[1:]):
        if not tb > ta:
            raise PlotError(f"{nb} at {tb * 1e6:.3f} us, not after {na} at {ta * 1e6:.3f} us")
    for name, t in (("done", t_done), ("en_lv falls", t_en_off)):
        if abs(t - t_end) > 2 * tclk:
            raise PlotError(f"{name} at {t * 1e6:.3f} us, not within two clocks of COUNT's end at "
                            f"{t_end * 1e6:.3f} us")

    # The counted periods: from the osc_lv rise that started COUNT to the one that ended it. The
    # synchroniser sees a rise 2 to 3 clocks late, so the first may come just before ARM.
    edges = [e for e in period.crossings(w.t, w["osc"], half) if e[0] >= t_en]
    rises, _ = period.rising_periods(edges[1:] if edges and edges[0][1] < 0 else edges)
    before = [t for t in rises if t < t_count]
    inside = [t for t in rises if t_count <= t < t_end]
    if not before or t_count - before[-1] > SYNC_CLKS * tclk:
        raise PlotError(f"no osc_lv rise within {SYNC_CLKS} clocks before COUNT began at {t_count * 1e6:.3f} us")
    counted = [before[-1]] + inside
    if len(counted) != n + 1:
        raise PlotError(f"{len(counted) - 1} osc_lv periods inside COUNT, expected {n}")
    return Conversion(w, vcore, int(vals["code"]), t_en, t_arm, t_count, t_end, t_done, t_en_off,
                      b_down[0], [b - a for a, b in zip(counted, counted[1:])])


# ---- plots ---------------------------------------------------------------------------------

def figure(nrows: int = 1, ncols: int = 1, **kw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    matplotlib.rcdefaults()
    matplotlib.rcParams.update({"font.family": "DejaVu Sans", "font.size": 8, "axes.grid": True,
                                "grid.color": "#dddddd", "grid.linewidth": 0.6,
                                "axes.linewidth": 0.7, "lines.linewidth": 1.2})
    fig, ax = plt.subplots(nrows, ncols, figsize=(FIG_W, FIG_H), dpi=DPI, **kw)
    return plt, fig, ax


def save(plt, fig, out: Path, run: str) -> None:
    fig.text(0.01, 0.01, f"Run: {run}", fontsize=6.5, color="#444444", ha="left", va="bottom")
    fig.savefig(out, dpi=DPI, metadata=PNG_META)
    plt.close(fig)


def plot_transfer(curves: dict[str, Curve], out: Path, run: str) -> None:
    plt, fig, ax = figure()
    for c in CORNERS:
        cv = curves[c]
        ax.plot(cv.temps, cv.codes, color=COLOURS[c], label=f"{c}: {cv.code_at(27.0)} at 27 C")
    ax.set_xlim(-40, 125)
    ax.set_xlabel("temperature, C")
    ax.set_ylabel("code64 (64 periods, 32 MHz clock)")
    ax.set_title("Transfer curve: code at 64 periods")
    per = ax.secondary_yaxis("right", functions=(lambda k: k / (curve.N_PERIODS * curve.FCLK * 1e-6),
                                                 lambda t: t * curve.N_PERIODS * curve.FCLK * 1e-6))
    per.set_ylabel("period T, us")
    ax.legend(loc="upper right", frameon=False)
    fig.subplots_adjust(left=0.12, right=0.88, top=0.92, bottom=0.16)
    save(plt, fig, out, run)


def plot_trim_error(curves: dict[str, Curve], out: Path, run: str) -> None:
    plt, fig, (lo, hi) = figure(1, 2, sharey=True, gridspec_kw={"width_ratios": [40, 125], "wspace": 0.05})
    for ax, (a, b) in ((lo, (-40.0, 0.0)), (hi, (0.0, 125.0))):
        for c in CORNERS:
            e = trim_errors(curves[c], a, b)
            ax.plot([t for t, _ in e], [x for _, x in e], color=COLOURS[c], label=c)
        for s in (-1, 1):
            ax.axhline(s * TRIM_LIMIT_C, color="#888888", linestyle="--", linewidth=0.9)
        ax.axhline(0, color="#888888", linewidth=0.6)
        ax.set_xlim(a, b)
    for t in (curve.TRIM_LO_C, curve.TRIM_HI_C):
        hi.axvline(t, color="#888888", linestyle=":", linewidth=0.9)
        hi.text(t, 0.97, f"trim {t:g} C", ha="center", va="top", fontsize=7, color="#444444",
                transform=hi.get_xaxis_transform(), bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    hi.text(124, TRIM_LIMIT_C - 0.08, "2 C limit", ha="right", va="top", fontsize=7, color="#444444")
    lo.set_facecolor("#f4f4f4")
    lo.set_title("outside the trimmed range", fontsize=8)
    hi.set_title("trimmed range, 0 to 125 C", fontsize=8)
    lo.set_ylabel("trimmed reading - temperature, C")
    worst = max(abs(x) for c in CORNERS for _, x in trim_errors(curves[c], -40.0, 125.0))
    lo.set_ylim(-max(2.8, 1.15 * worst), max(2.8, 1.15 * worst))
    fig.supxlabel("temperature, C", fontsize=8, y=0.07)
    fig.suptitle("Error after the two-point trim at 27 and 110 C", fontsize=9)
    hi.legend(loc="lower left", frameon=False)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.86, bottom=0.17)
    save(plt, fig, out, run)


def plot_timing(cv: Conversion, out: Path, run: str) -> None:
    plt, fig, ax = figure()
    w, us = cv.w, 1e6
    x0 = max(w.t[0], cv.t_en - 2e-6)
    x1 = min(w.t[-1], cv.t_off + 2e-6)
    t_osc = cv.t_arm - sum(cv.periods) / len(cv.periods)
    lanes = [("en", "en_lv", x0, x1), ("osc", "osc_lv", t_osc, cv.t_end), ("cnt", "COUNT", x0, x1),
             ("dn", "done", x0, x1), ("bsy", "busy", x0, x1)]
    for k, (name, label, a, b) in enumerate(lanes):
        base = LANE * (len(lanes) - 1 - k)
        i0 = next(i for i, t in enumerate(w.t) if t >= a)
        i1 = next((i for i, t in enumerate(w.t) if t > b), len(w.t))
        ax.plot([t * us for t in w.t[i0:i1]], [base + v / cv.vcore for v in w[name][i0:i1]],
                color="#1f4e9c", linewidth=0.9)
        ax.text(x0 * us - 0.4, base + 0.5, label, ha="right", va="center", fontsize=8)
    top = LANE * len(lanes)
    spans = [("settle", cv.t_en, cv.t_arm, "#f2f2f2"), ("arm", cv.t_arm, cv.t_count, "#fdebd0"),
             ("count", cv.t_count, cv.t_end, "#d6eaf8"), ("power-down", cv.t_en_off, cv.t_off, "#f2f2f2")]
    for name, a, b, colour in spans:
        ax.axvspan(a * us, b * us, color=colour, zorder=0, linewidth=0)
        ax.text((a + b) / 2 * us, top + 0.05, name, ha="center", va="bottom", fontsize=7.5)
    for name, t, ha in (("enable", cv.t_en, "left"), ("done", cv.t_done, "right")):
        ax.axvline(t * us, color="#888888", linestyle=":", linewidth=0.9)
        ax.text(t * us + (0.3 if ha == "left" else -0.3), top + 0.55, name, ha=ha, va="bottom", fontsize=7.5)
    tp = sum(cv.periods) / len(cv.periods)
    ax.text((cv.t_count + cv.t_end) / 2 * us, LANE * 3 + 0.5,
            f"{len(cv.periods)} periods, {tp * us:.3f} us each", ha="center", va="center", fontsize=7,
            bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    ax.set_xlim(x0 * us, x1 * us)
    ax.set_ylim(-0.2, top + 1.1)
    ax.set_yticks([])
    ax.grid(False)
    ax.set_xlabel("time, us")
    ax.set_title(f"One conversion at 4 periods: code {cv.code}", pad=4)
    fig.subplots_adjust(left=0.12, right=0.98, top=0.92, bottom=0.16)
    save(plt, fig, out, run)


# ---- main ----------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--curves", required=True, help="folder of curve_tt.txt, curve_slow.txt, curve_fast.txt")
    ap.add_argument("--conv4", required=True, help="a conv4 run folder: conv4.txt and run.log")
    ap.add_argument("--run-curves", required=True, help="the run the curves came from, for the caption")
    ap.add_argument("--run-conv4", required=True, help="the run the conversion came from, for the caption")
    ap.add_argument("--out", required=True, help="folder for the PNGs")
    ap.add_argument("--periods", type=int, default=4, help="periods conv4 counts")
    ap.add_argument("--tclk", type=float, default=31.25e-9)
    ap.add_argument("--settle-clks", type=int, default=640, help="tp_ctrl's SETTLE_CLKS")
    a = ap.parse_args(argv)
    try:
        for name in ("run_curves", "run_conv4"):
            if not getattr(a, name).strip():
                raise PlotError(f"--{name.replace('_', '-')} is empty: the caption must name the run")
        out = Path(a.out)
        if not out.is_dir():
            raise PlotError(f"{out}: no such output folder")
        curves = read_curves(Path(a.curves))
        conv = read_conversion(Path(a.conv4), a.periods, a.tclk, a.settle_clks)
        for c in CORNERS:
            for tag, (lo, hi) in (("", (0.0, 125.0)), ("_below0", (-40.0, 0.0))):
                e, at = curve.worst(trim_errors(curves[c], lo, hi))
                print(f"trim_err_{c}{tag}_c = {e:+.4f} at {at:g}")
        for name, t in (("en", conv.t_en), ("arm", conv.t_arm), ("count", conv.t_count),
                        ("count_end", conv.t_end), ("done", conv.t_done), ("off", conv.t_off)):
            print(f"{name}_us = {t * 1e6:.4f}")
        print(f"period_us = {sum(conv.periods) / len(conv.periods) * 1e6:.5f}")
        print(f"code = {conv.code}")
        plot_transfer(curves, out / "datasheet_transfer.png", a.run_curves)
        plot_trim_error(curves, out / "datasheet_trim_error.png", a.run_curves)
        plot_timing(conv, out / "datasheet_timing.png", a.run_conv4)
    except (PlotError, CurveError, WaveformError) as e:
        print(f"datasheet_plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
