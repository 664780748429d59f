#!/usr/bin/env python3
"""The crossings' tables for docs/crossings.md from the run folders of `make crossings`."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import period  # noqa: E402

FIGURES = [
    ("loop", "pm_deg", ">= 55 deg", "{:.1f}"),
    ("loop", "dc_gain_db", "-", "{:.1f}"),
    ("loop", "ugf_mhz", "-", "{:.2f}"),
    ("loop", "i0_ua", "-", "{:.3f}"),
    ("switches", "gap_ns", ">= 0 ns", "{:.3f}"),
    ("startup", "t_start_us", "<= 20 us", "{:.2f}"),
    ("startup", "period_us", "-", "{:.3f}"),
    ("supply", "idd_on_ua", "<= 60 uA at tt only", "{:.1f}"),
    ("supply", "idd_off_ua", "<= 1 uA", "{:.2g}"),
    ("conv4", "code_err_lsb", "<= 1 LSB", "{:.3f}"),
    ("conv4", "code", "-", "{:.0f}"),
]
HEADROOM = [
    ("op_pair_mv", "opamp pair, mV"),
    ("cmp_pair_vh_mv", "comparator pair at vh, mV"),
    ("cmp_pair_vl_mv", "comparator pair at vl, mV"),
]


class TableError(Exception):
    pass


def figures(run: Path) -> dict[str, float]:
    """'name = number' lines of a run's deck and post logs."""
    if not (run / "run.log").is_file():
        raise TableError(f"{run}: no run.log")
    post = run / "post.log"
    return {**period.log_figures(run / "run.log"), **(period.log_figures(post) if post.is_file() else {})}


def value(spec: Path, bench: str, corner: str, name: str, form: str) -> str:
    f = figures(spec / bench / corner)
    if name not in f or not math.isfinite(f[name]):
        raise TableError(f"{spec / bench / corner}: no figure {name}")
    return form.format(f[name])


def tables(spec: Path, headroom: Path, corners: list[str], head_corners: list[str]) -> str:
    """One row a corner; the limits in the header's second line."""
    lines = ["| Corner | " + " | ".join(f"{bench} {name}" for bench, name, _, _ in FIGURES) + " |",
             "|---|" + "---|" * len(FIGURES),
             "| row limit | " + " | ".join(limit for _, _, limit, _ in FIGURES) + " |"]
    for c in corners:
        lines.append(f"| {c} | " + " | ".join(value(spec, b, c, n, form) for b, n, _, form in FIGURES) + " |")
    lines += ["", "| Corner | " + " | ".join(label for _, label in HEADROOM) + " |",
              "|---|" + "---|" * len(HEADROOM)]
    for c in head_corners:
        lines.append(f"| {c} | " + " | ".join(value(headroom, "headroom", c, n, "{:.0f}") for n, _ in HEADROOM) + " |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--crossings", type=Path, required=True, help="the crossings run's spec folder")
    ap.add_argument("--headroom", type=Path, required=True, help="the headroom run's spec folder")
    ap.add_argument("--corners", required=True)
    ap.add_argument("--headroom-corners", required=True)
    a = ap.parse_args(argv)
    try:
        sys.stdout.write(tables(a.crossings, a.headroom, a.corners.split(","), a.headroom_corners.split(",")))
    except TableError as e:
        print(f"crossings_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
