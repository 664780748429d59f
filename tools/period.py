#!/usr/bin/env python3

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# EXPECTED I0
# I0 = dVbe / R: dVbe is PTAT, 79.4 mV at 27 C in simulation, and R is rhigh at the run's
# resistor corner and temperature. 1.00 uA at 27 C on typical models. A final I0 must lie in
# the band about it for a start-up or a loop figure to count; a dead core or a wrong state is
# far out.
I0_NOM_UA = 1.0
T_NOM_C = 27.0
KELVIN = 273.15
RHIGH_SHEET = {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}  # ohm/sq, the kit's corners
RHIGH_TC1 = -2300e-6
RHIGH_TC2 = 2.1e-6
I0_BAND = 0.25

# I0 still moving: its peak-to-peak over the last periods, against its mean there. A settled
# core ripples by less than 0.2 %; a relaxing one by a factor of several.
I0_STILL = 0.02

# Glitch and doubled-period rule: every steady period within 5 % of the median of its run.
# A healthy oscillator's periods differ by far less than 0.1 %.
PERIOD_TOL = 0.05

# Settled: the first full period within 1 % of the steady period.
SETTLED_TOL = 0.01


class WaveformError(Exception):
    """A waveform or an edge list that cannot be measured."""


class NotStarted(WaveformError):
    """No start within the window: a dead core, I0 outside its band or still moving, no
    oscillator edge, or an oscillator that never settles."""


# A start that never came is reported as the window it was watched for, a lower bound, which
# must lie well above the start-up row's 20 us limit so that it can never pass.
MIN_WINDOW = 40e-6


@dataclass
class Waveform:
    names: list[str]
    t: list[float]
    cols: dict[str, list[float]]

    def __getitem__(self, name: str) -> list[float]:
        if name not in self.cols:
            raise WaveformError(f"no vector {name!r} in the waveform (it has {', '.join(self.names)})")
        return self.cols[name]


def read_wrdata(path: str | os.PathLike, tstop: float | None = None, scale: str = "time") -> Waveform:
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames; its first
    column is the scale (time, or frequency for a spectrum)."""
    p = Path(path)
    if not p.is_file():
        raise WaveformError(f"{p}: no such waveform file")
    text = p.read_text(errors="replace")
    # leading '#' lines are notes (test data says which generator wrote it); ngspice writes none
    lines = [ln for ln in text.splitlines() if ln.strip()]
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise WaveformError(f"{p}: empty waveform file")
    names = lines[0].split()
    if len(names) < 2 or names[0] != scale:
        raise WaveformError(f"{p}: garbled header {lines[0][:80]!r} (expected '{scale}' and vector names)")
    if not text.endswith("\n"):
        raise WaveformError(f"{p}: truncated: the last line has no end")
    t: list[float] = []
    cols: dict[str, list[float]] = {n: [] for n in names[1:]}
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise WaveformError(f"{p}:{k}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise WaveformError(f"{p}:{k}: a field is not a number: {ln[:80]!r}") from None
        if any(math.isnan(x) or math.isinf(x) for x in row):
            raise WaveformError(f"{p}:{k}: NaN or infinite value")
        if t and row[0] <= t[-1]:
            raise WaveformError(f"{p}:{k}: time does not rise ({row[0]:.6g} after {t[-1]:.6g})")
        t.append(row[0])
        for n, x in zip(names[1:], row[1:]):
            cols[n].append(x)
    if len(t) < 2:
        raise WaveformError(f"{p}: fewer than two time points")
    if tstop is not None and t[-1] < tstop * (1 - 1e-6):
        raise WaveformError(f"{p}: truncated: it ends at {t[-1]:.6g} s, before the stop time {tstop:.6g} s")
    return Waveform(names[1:], t, cols)


def crossings(t: list[float], v: list[float], level: float) -> list[tuple[float, int]]:
    """Crossings of v through level, by linear interpolation: (time, +1 rising / -1 falling)."""
    out: list[tuple[float, int]] = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if a < 0 <= b or a >= 0 > b:
            frac = a / (a - b)
            out.append((t[i - 1] + frac * (t[i] - t[i - 1]), 1 if b >= 0 else -1))
    return out


def check_alternate(edges: list[tuple[float, int]]) -> None:
    """Edges must rise and fall in turn, at rising times."""
    for (ta, da), (tb, db) in zip(edges, edges[1:]):
        if tb <= ta:
            raise WaveformError(f"edges out of order: {tb:.6g} s after {ta:.6g} s")
        if da == db:
            kind = "rising" if da > 0 else "falling"
            raise WaveformError(f"two {kind} edges in a row at {ta:.6g} s and {tb:.6g} s (an edge swapped or lost)")


def rising_periods(edges: list[tuple[float, int]]) -> tuple[list[float], list[float]]:
    """Rising-edge times and the periods between them."""
    check_alternate(edges)
    rises = [t for t, d in edges if d > 0]
    return rises, [b - a for a, b in zip(rises, rises[1:])]


def median(xs: list[float]) -> float:
    s = sorted(xs)
    n = len(s)
    return s[n // 2] if n % 2 else 0.5 * (s[n // 2 - 1] + s[n // 2])


def check_steady(periods: list[float], tol: float = PERIOD_TOL) -> float:
    """Refuses a glitch or a doubled period; returns the mean period."""
    if not periods:
        raise WaveformError("no whole period")
    m = median(periods)
    for k, p in enumerate(periods):
        if abs(p - m) > tol * m:
            raise WaveformError(
                f"period {k} is {p * 1e9:.4g} ns, {100 * (p / m - 1):+.1f} % from the median {m * 1e9:.4g} ns "
                "(a glitch, a doubled period or an unsettled oscillator)")
    return sum(periods) / len(periods)


def steady_period(edges: list[tuple[float, int]], after: float, count: int, tol: float = PERIOD_TOL) -> float:
    """Mean of the last `count` whole periods that begin after time `after`."""
    rises, _ = rising_periods(edges)
    rises = [t for t in rises if t >= after]
    if len(rises) < count + 1:
        raise WaveformError(f"dead or too short: {len(rises)} rising edges after {after:.6g} s, "
                            f"{count + 1} needed")
    rises = rises[-(count + 1):]
    return check_steady([b - a for a, b in zip(rises, rises[1:])], tol)


def settled_time(rises: list[float], steady: float, tol: float = SETTLED_TOL) -> float:
    """End of the first whole period from which every period lies within tol of steady."""
    periods = [b - a for a, b in zip(rises, rises[1:])]
    for k in range(len(periods)):
        if all(abs(p - steady) <= tol * steady for p in periods[k:]):
            return rises[k + 1]
    raise WaveformError("the oscillator never settles within "
                        f"{100 * tol:g} % of its steady period {steady * 1e9:.4g} ns")


def last_crossing_up(t: list[float], v: list[float], level: float, after: float) -> float:
    """Time after which v stays at or above level (its last upward crossing after `after`)."""
    if v[-1] < level:
        raise WaveformError(f"the signal ends below {level:.4g}")
    ups = [tc for tc, d in crossings(t, v, level) if d > 0 and tc >= after]
    if ups:
        return ups[-1]
    # no upward crossing after `after`: v was already above level then, and stayed there
    return after


def i0_expected_ua(res: str, temp_c: float) -> float:
    """I0 at a resistor corner and temperature: a PTAT dVbe over rhigh."""
    if res not in RHIGH_SHEET:
        raise WaveformError(f"unknown resistor corner {res!r} (one of {', '.join(RHIGH_SHEET)})")
    dt = temp_c - T_NOM_C
    ptat = (temp_c + KELVIN) / (T_NOM_C + KELVIN)
    r_rel = RHIGH_SHEET[res] / RHIGH_SHEET["typ"] * (1 + RHIGH_TC1 * dt + RHIGH_TC2 * dt * dt)
    return I0_NOM_UA * ptat / r_rel


def run_conditions() -> tuple[str, float]:
    """The run's resistor corner and temperature, from the sign-off's environment."""
    res = os.environ.get("SIGNOFF_RES", "")
    temp = os.environ.get("SIGNOFF_TEMP", "")
    try:
        temp_c = float(temp)
    except ValueError:
        raise WaveformError(f"SIGNOFF_TEMP is {temp!r}, not a temperature: run this as a bench's post") from None
    if res not in RHIGH_SHEET:
        raise WaveformError(f"SIGNOFF_RES is {res!r}, not one of {', '.join(RHIGH_SHEET)}")
    return res, temp_c


def i0_in_band(i0_ua: float, where: str, r_scale: float = 1.0) -> None:
    """r_scale: the core's resistor drawn that many times its length, in a bench only."""
    res, temp_c = run_conditions()
    if r_scale <= 0:
        raise WaveformError(f"resistor scale {r_scale:g}: not a length")
    nominal = i0_expected_ua(res, temp_c) / r_scale
    lo, hi = nominal * (1 - I0_BAND), nominal * (1 + I0_BAND)
    if not lo <= i0_ua <= hi:
        raise NotStarted(f"{where}: I0 = {i0_ua:.4g} uA is outside {lo:.3g}..{hi:.3g} uA, the band about "
                         f"{nominal:.3g} uA at res {res} and {temp_c:g} C (a dead core or a wrong operating point)")


def i0_still(t: list[float], i0: list[float], t0: float, t1: float, mean: float) -> None:
    """Refuses an I0 whose peak-to-peak between t0 and t1 exceeds I0_STILL of its mean."""
    seg = [y for x, y in zip(t, i0) if t0 <= x <= t1]
    if len(seg) < 2:
        raise WaveformError(f"fewer than two I0 samples between {t0:.6g} and {t1:.6g} s")
    if mean <= 0:
        raise NotStarted(f"I0 averages {mean:.4g} uA over the last periods: no current")
    swing = max(seg) - min(seg)
    if swing > I0_STILL * mean:
        raise NotStarted(f"I0 still moves over the last periods: {min(seg):.4g} to {max(seg):.4g} uA, "
                         f"{100 * swing / mean:.3g} % of its mean (a relaxing or unsettled core)")


def log_figures(log: Path) -> dict[str, float]:
    """Every 'name = number' line of a log, nan and inf included (the last of each)."""
    found: dict[str, float] = {}
    for ln in log.read_text(errors="replace").splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", ln)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return found


def log_values(run_dir: Path, names: list[str]) -> dict[str, float]:
    """Values that the deck printed as 'name = value' in run.log (the last of each)."""
    log = run_dir / "run.log"
    if not log.is_file():
        raise WaveformError(f"{log}: no run log")
    found: dict[str, float] = {}
    for ln in log.read_text(errors="replace").splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m and m.group(1) in names:
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise WaveformError(f"{log}: the deck printed no {', '.join(missing)}")
    return found


# ---- bench subcommands ---------------------------------------------------------------------

def run_dir() -> Path:
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise WaveformError("SIGNOFF_DIR is not set: run this as a bench's post")
    return Path(d)


def start_figures(w: Waveform, t_en: float, vdd: float, tail: int,
                  r_scale: float = 1.0) -> tuple[float, float, float, float, float]:
    """t_start after enable, final I0, t_i90, t_osc and the steady period. The final I0 is its
    mean over the last `tail` periods, which must hold it still and inside its band."""
    t, i0 = w.t, [1e6 * x for x in w["i0"]]
    edges = [e for e in crossings(t, w["up"], vdd / 2) if e[0] >= t_en]
    if edges and edges[0][1] > 0:
        edges = edges[1:]  # up rising at enable is the comparator waking, not a period's start
    rises, _ = rising_periods(edges)
    try:  # too few edges (a dead oscillator), a glitch, or never settled: no start in the window
        steady = steady_period(edges, t_en, tail)
        t_osc = settled_time(rises, steady)
    except WaveformError as e:
        raise NotStarted(str(e)) from None
    t0, t1 = rises[-(tail + 1)], rises[-1]
    i0_final = mean_over_periods(t, i0, t0, t1)
    i0_still(t, i0, t0, t1, i0_final)
    i0_in_band(i0_final, "start-up", r_scale)
    t90 = last_crossing_up(t, i0, 0.9 * i0_final, t_en)
    return max(t90, t_osc) - t_en, i0_final, t90 - t_en, t_osc - t_en, steady


def not_started(w: Waveform, t_en: float, why: NotStarted) -> float:
    """The window after enable that a start was watched for: the start-up time's lower bound."""
    window = w.t[-1] - t_en
    if window < MIN_WINDOW:
        raise WaveformError(f"{why}; and the window after enable is only {window * 1e6:.3g} us, "
                            f"shorter than {MIN_WINDOW * 1e6:.0f} us, so no bound can be given")
    print(f"note: no start within the {window * 1e6:.4g} us watched after enable ({why}); "
          "the start-up time is reported as that window, a lower bound")
    return window


def cmd_startup(a: argparse.Namespace) -> None:
    d = run_dir()
    w = read_wrdata(d / "startup.txt", a.tstop)
    try:
        t_start, i0, t90, tosc, steady = start_figures(w, a.ten, a.vdd, a.tail, a.r_scale)
    except NotStarted as e:
        print("started = 0")
        print(f"t_start_us = {not_started(w, a.ten, e) * 1e6:.4f}")
        return
    print("started = 1")
    print(f"t_i90_us = {t90 * 1e6:.4f}")
    print(f"t_osc_us = {tosc * 1e6:.4f}")
    print(f"period_us = {steady * 1e6:.5f}")
    print(f"i0_ua = {i0:.5f}")
    print(f"t_start_us = {t_start * 1e6:.4f}")


# A ramp's start-up counts from VDD entering its operating range: 3.0 V, or the corner's VDD if lower.
VDD_MIN = 3.0

# The VDD current with VDD_CORE at 0 V is averaged over windows of this length after the ramp.
IDD_WINDOW = 1e-6


def case_start(w: Waveform, t_ref: float, vdd: float, tail: int, name: str) -> float:
    """One case's start-up time, or the window watched if it never started."""
    try:
        t_start, i0, *_ = start_figures(w, t_ref, vdd, tail)
        print(f"i0_{name}_ua = {i0:.5f}")
    except NotStarted as e:
        t_start = not_started(w, t_ref, e)
    print(f"t_{name}_us = {t_start * 1e6:.4f}")
    return t_start


# benches/restart.sp runs its cases in two parts, one ngspice run each
RESTART_PARTS = {1: ["off1", "off20"], 2: ["off200", "midstart"]}


def restart_cases(part: str | None, cases: list[str]) -> list[str]:
    """The cases of one run: those named, or those of the deck's part."""
    if part is None:
        if not cases:
            raise WaveformError("restart: no case and no part")
        return cases
    if cases:
        raise WaveformError("restart: give a part or cases, not both")
    try:
        return RESTART_PARTS[int(float(part))]
    except (ValueError, KeyError):
        raise WaveformError(f"restart: no part {part!r}") from None


def cmd_restart(a: argparse.Namespace) -> None:
    d = run_dir()
    starts = []
    for name in restart_cases(a.part, a.case):
        v = log_values(d, [f"ten_{name}", f"tstop_{name}"])
        w = read_wrdata(d / f"restart_{name}.txt", v[f"tstop_{name}"])
        starts.append(case_start(w, v[f"ten_{name}"], a.vdd, a.tail, name))
    print(f"t_restart_us = {max(starts) * 1e6:.4f}")


def ramp_times(d: Path, name: str) -> tuple[float, float, float]:
    """Start, length and stop of a ramp case, as its deck printed them."""
    v = log_values(d, [f"rampstart_{name}", f"ramplen_{name}", f"tstop_{name}"])
    if v[f"ramplen_{name}"] <= 0:
        raise WaveformError(f"ramp {name} has length {v[f'ramplen_{name}']:.4g} s")
    return v[f"rampstart_{name}"], v[f"ramplen_{name}"], v[f"tstop_{name}"]


def worst_window_mean(t: list[float], y: list[float], t0: float, t1: float, width: float) -> float:
    """The largest mean of y over back-to-back windows of `width` from t0 to t1."""
    n = int((t1 - t0) / width + 1e-9)
    if n < 1:
        raise WaveformError(f"no whole {width * 1e6:.3g} us window between {t0:.6g} and {t1:.6g} s")
    return max(mean_over_periods(t, y, t0 + k * width, t0 + (k + 1) * width) for k in range(n))


def vdd_first(w: Waveform, ramp_end: float) -> tuple[float, float, float]:
    """Highest EN voltage over the run and VDD at that time, and the highest windowed mean VDD
    current from 1 us after the ramp ends. The current must be positive, flowing into VDD."""
    en = w["en"]
    k = max(range(len(en)), key=en.__getitem__)
    idd = [-x for x in w["idd"]]
    idd_max = worst_window_mean(w.t, idd, ramp_end + IDD_WINDOW, w.t[-1], IDD_WINDOW)
    if idd_max <= 0:
        raise WaveformError(f"the VDD current after the ramp is {idd_max:.4g} A, not a positive current")
    return en[k], w["vd"][k], idd_max


def cmd_ramp(a: argparse.Namespace) -> None:
    d = run_dir()
    starts = []
    for name in a.case:
        start, length, tstop = ramp_times(d, name)
        w = read_wrdata(d / f"ramp_{name}.txt", tstop)
        starts.append(case_start(w, start + length * min(VDD_MIN, a.vdd) / a.vdd, a.vdd, a.tail, name))
    ens, idds = [], []
    for name in a.vddfirst:
        start, length, tstop = ramp_times(d, name)
        w = read_wrdata(d / f"ramp_{name}.txt", tstop)
        en_max, vdd_at, idd_max = vdd_first(w, start + length)
        print(f"en_{name}_v = {en_max:.5f}")
        print(f"vdd_at_en_{name}_v = {vdd_at:.5f}")
        print(f"idd_{name}_ua = {idd_max * 1e6:.6f}")
        ens.append(en_max)
        idds.append(idd_max)
    if starts:
        print(f"t_ramp_us = {max(starts) * 1e6:.4f}")
    if ens:
        print(f"en_vddfirst_v = {max(ens):.5f}")
        print(f"idd_vddfirst_ua = {max(idds) * 1e6:.6f}")
    if not starts and not ens:
        raise WaveformError("no ramp case given")


def cmd_steady(a: argparse.Namespace) -> None:
    w = read_wrdata(a.file, a.tstop)
    edges = crossings(w.t, w[a.signal], a.level)
    p = steady_period(edges, a.after, a.count)
    print(f"period_us = {p * 1e6:.6f}")


def steady_from(d: Path, name: str, vdd: float, after: float, count: int, tstop: float | None) -> float:
    w = read_wrdata(d / f"{name}.txt", tstop)
    return steady_period(crossings(w.t, w["up"], vdd / 2), after, count)


def supply_shift_c(periods_vdd: list[float], t_minus: float, t_plus: float, dtheta: float) -> tuple[float, float]:
    """shift_c: (largest - smallest period over the supply points) / |local slope|, in C, a
    magnitude whatever the sign, and the slope d ln T / d theta in 1/C."""
    slope = (math.log(t_plus) - math.log(t_minus)) / (2 * dtheta)
    if slope == 0:
        raise WaveformError("the period does not change with temperature: no slope to divide by")
    mid = periods_vdd[len(periods_vdd) // 2]
    spread = (max(periods_vdd) - min(periods_vdd)) / mid
    return spread / abs(slope), slope


def cmd_psr(a: argparse.Namespace) -> None:
    d = run_dir()
    tstop = log_values(d, ["tstop_s"])["tstop_s"]
    ps = []
    for v in a.vdds:
        p = steady_from(d, f"psr_v{v:.1f}", v, 0.0, a.count, tstop)
        ps.append(p)
        print(f"period_v{10 * v:.0f}_us = {p * 1e6:.6f}")  # period_v30_us: at 3.0 V
    tm = steady_from(d, "psr_tminus", a.vdd, 0.0, a.count, tstop)
    tp = steady_from(d, "psr_tplus", a.vdd, 0.0, a.count, tstop)
    shift, slope = supply_shift_c(ps, tm, tp, a.dtheta)
    print(f"slope_pct_per_c = {slope * 100:.5f}")
    print(f"shift_pct = {100 * (max(ps) - min(ps)) / ps[len(ps) // 2]:.5f}")
    print(f"shift_c = {shift:.5f}")


def mean_over_periods(t: list[float], y: list[float], t0: float, t1: float) -> float:
    """Trapezoidal mean of y between t0 and t1, interpolating at both ends."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise WaveformError(f"mean window {t0:.6g}..{t1:.6g} s lies outside the waveform")

    def at(x: float) -> float:
        lo, hi = 0, len(t) - 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if t[mid] <= x:
                lo = mid
            else:
                hi = mid
        f = (x - t[lo]) / (t[hi] - t[lo])
        return y[lo] + f * (y[hi] - y[lo])

    pts = [(t0, at(t0))] + [(tt, yy) for tt, yy in zip(t, y) if t0 < tt < t1] + [(t1, at(t1))]
    area = sum(0.5 * (ya + yb) * (tb - ta) for (ta, ya), (tb, yb) in zip(pts, pts[1:]))
    return area / (t1 - t0)


def supply_current(name: str, amps: float) -> float:
    """A VDD current must flow into VDD: a negative or zero mean is a sign or probe fault."""
    if not amps > 0:
        raise WaveformError(f"{name} is {amps:.4g} A, not a positive current")
    return amps


def cmd_supply(a: argparse.Namespace) -> None:
    d = run_dir()
    w = read_wrdata(d / "supply.txt", a.tstop)
    edges = [e for e in crossings(w.t, w["up"], a.vdd / 2) if a.after <= e[0] <= a.toff]
    rises, periods = rising_periods(edges)
    if len(periods) < a.count:
        raise WaveformError(f"only {len(periods)} whole periods while enabled, {a.count} needed")
    check_steady(periods[-a.count:])
    t0, t1 = rises[-(a.count + 1)], rises[-1]
    idd = [-x for x in w["idd"]]
    icore = [-x for x in w["icore"]]
    on = supply_current("idd_on", mean_over_periods(w.t, idd, t0, t1))
    off1 = supply_current("idd_off_core_on", mean_over_periods(w.t, idd, a.off1, a.off1 + a.window))
    off2 = supply_current("idd_off_core_off", mean_over_periods(w.t, idd, a.off2, a.off2 + a.window))
    print(f"idd_on_ua = {1e6 * on:.4f}")
    print(f"icore_on_ua = {1e6 * mean_over_periods(w.t, icore, t0, t1):.4f}")
    print(f"idd_off_core_on_ua = {1e6 * off1:.6f}")
    print(f"idd_off_core_off_ua = {1e6 * off2:.6f}")
    print(f"idd_off_ua = {1e6 * max(off1, off2):.6f}")


def cmd_conv4(a: argparse.Namespace) -> None:
    d = run_dir()
    vals = log_values(d, ["code", "done_seen", "err", "tstop_s"])
    w = read_wrdata(d / "conv4.txt", vals["tstop_s"])
    if vals["done_seen"] != 1:
        raise WaveformError("the conversion control never signalled done")
    if vals["err"] != 0:
        raise WaveformError("the conversion ended with err = 1")
    # The control counted from the osc_lv edge that started COUNT to the one that ended it: the
    # last rising edge of osc_lv before COUNT began, and the last before it ended (each is seen
    # through the synchroniser 2 to 3 clocks late, far less than a period).
    cnt = [e for e in crossings(w.t, w["cnt"], a.vcore / 2)]
    starts = [t for t, dirn in cnt if dirn > 0]
    ends = [t for t, dirn in cnt if dirn < 0]
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise WaveformError(f"expected one COUNT window, found {len(starts)} starts and {len(ends)} ends")
    edges = crossings(w.t, w["osc"], a.vcore / 2)
    rises, _ = rising_periods(edges[1:] if edges and edges[0][1] < 0 else edges)
    before_start = [t for t in rises if t < starts[0]]
    inside = [t for t in rises if starts[0] <= t < ends[0]]
    before_end = [t for t in rises if t < ends[0]]
    if not before_start:
        raise WaveformError("no osc_lv edge before COUNT began")
    r0, r4 = before_start[-1], before_end[-1]
    counted = [r0] + inside
    if len(counted) != 5:
        raise WaveformError(f"{len(counted) - 1} periods inside the COUNT window, expected 4")
    check_steady([b - a for a, b in zip(counted, counted[1:])])
    expect = (r4 - r0) / a.tclk
    print(f"period_us = {(r4 - r0) / 4 * 1e6:.5f}")
    print(f"code_expected = {expect:.3f}")
    print(f"code = {vals['code']:.0f}")
    print(f"code_err_lsb = {abs(vals['code'] - expect):.3f}")


def cmd_loop(a: argparse.Namespace) -> None:
    """The loop bench's figures, given only at an operating point with I0 in its band."""
    d = run_dir()
    v = log_values(d, ["i0_op_ua", "pm_raw_deg", "ugf_raw_mhz", "dc_gain_db", "dc_phase_deg"])
    i0_in_band(v["i0_op_ua"], "loop operating point")
    if abs(v["dc_phase_deg"]) > 30:
        raise WaveformError(f"loop gain phase {v['dc_phase_deg']:.1f} deg at 10 Hz: not a negative-feedback loop")
    print(f"i0_ua = {v['i0_op_ua']:.5f}")
    print(f"ugf_mhz = {v['ugf_raw_mhz']:.5f}")
    print(f"pm_deg = {v['pm_raw_deg']:.3f}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Periods, start-up and supply figures of tareperiod's benches")
    sub = ap.add_subparsers(dest="cmd", required=True)

    s = sub.add_parser("steady", help="steady period of one waveform file")
    s.add_argument("file")
    s.add_argument("--signal", default="up")
    s.add_argument("--level", type=float, required=True)
    s.add_argument("--after", type=float, default=0.0)
    s.add_argument("--count", type=int, default=4)
    s.add_argument("--tstop", type=float)
    s.set_defaults(fn=cmd_steady)

    s = sub.add_parser("startup", help="startup bench: t_start_us, i0_ua")
    s.add_argument("--ten", type=float, required=True, help="time en_lv rises, s")
    s.add_argument("--vdd", type=float, required=True)
    s.add_argument("--tstop", type=float, required=True)
    s.add_argument("--tail", type=int, default=3, help="periods that make the steady period")
    s.add_argument("--r-scale", type=float, default=1.0, help="the deck's stretch of the core's resistor")
    s.set_defaults(fn=cmd_startup)

    s = sub.add_parser("restart", help="restart bench: t_restart_us, the worst case")
    s.add_argument("--vdd", type=float, required=True)
    s.add_argument("--tail", type=int, default=3)
    s.add_argument("--part", help="the deck's part, whose cases RESTART_PARTS gives")
    s.add_argument("case", nargs="*", help="NAME: the deck wrote restart_NAME.txt and printed ten_NAME and tstop_NAME")
    s.set_defaults(fn=cmd_restart)

    s = sub.add_parser("ramp", help="ramp bench: t_ramp_us, en_vddfirst_v, idd_vddfirst_ua")
    s.add_argument("--vdd", type=float, required=True)
    s.add_argument("--tail", type=int, default=3)
    s.add_argument("--case", nargs="*", default=[], help="ramps with en_lv high: ramp_NAME.txt of up and i0")
    s.add_argument("--vddfirst", nargs="*", default=[], help="ramps with VDD_CORE at 0 V: ramp_NAME.txt of en, vd and idd")
    s.set_defaults(fn=cmd_ramp)

    s = sub.add_parser("psr", help="psr bench: shift_c")
    s.add_argument("--vdd", type=float, required=True, help="the corner's supply")
    s.add_argument("--vdds", type=float, nargs="+", default=[3.0, 3.3, 3.6])
    s.add_argument("--dtheta", type=float, default=2.0)
    s.add_argument("--count", type=int, default=6, help="periods at the end of each run")
    s.set_defaults(fn=cmd_psr)

    s = sub.add_parser("supply", help="supply bench: idd_on_ua, idd_off_ua")
    s.add_argument("--vdd", type=float, required=True)
    s.add_argument("--after", type=float, required=True, help="start of the enabled window, s")
    s.add_argument("--toff", type=float, required=True, help="time en_lv falls, s")
    s.add_argument("--count", type=int, default=3)
    s.add_argument("--off1", type=float, required=True, help="start of the off window, VDD_CORE on")
    s.add_argument("--off2", type=float, required=True, help="start of the off window, VDD_CORE at 0 V")
    s.add_argument("--window", type=float, default=1e-6)
    s.add_argument("--tstop", type=float, required=True)
    s.set_defaults(fn=cmd_supply)

    s = sub.add_parser("loop", help="loop bench: pm_deg, ugf_mhz, i0_ua, at an operating point in band")
    s.set_defaults(fn=cmd_loop)

    s = sub.add_parser("conv4", help="conv4 bench: code against the waveform's 4 periods")
    s.add_argument("--vcore", type=float, required=True)
    s.add_argument("--tclk", type=float, default=31.25e-9)
    s.set_defaults(fn=cmd_conv4)

    a = ap.parse_args(argv)
    try:
        a.fn(a)
    except WaveformError as e:
        print(f"period.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
