#!/usr/bin/env python3
"""The flow bench: tp_ctrl through flow/run.sh afresh, then its routed timing and DRC count."""

from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RUN_LOG = ROOT / "build" / "flow_run.log"
STAGE = Path("ihp-sg13g2") / "tp_ctrl" / "base"
CORNERS = ("slow", "fast")
NO_PATH_NS = 1e3    # OpenSTA's slack where nothing is timed is about 1e30


class FlowError(Exception):
    """A step that failed, or a report with no figure."""


def number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} (nothing timed)")
    return value


def one(pattern: str, text: str, what: str) -> str:
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines where one was expected")
    return found[0]


# ---- reports -------------------------------------------------------------------------------

def slack(text: str, what: str) -> float:
    value = number(text, what)
    if abs(value) >= NO_PATH_NS:
        raise FlowError(f"{what}: {text} ns, no timed path")
    return value


def parse_sta(text: str, corner: str) -> dict[str, float]:
    """Figures of flow/sta.tcl's report at one corner."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines or lines[0].strip() != f"corner {corner}":
        raise FlowError(f"{corner} report: it does not open with 'corner {corner}'")
    fig = {
        "setup": slack(one(r"^worst slack max (\S+)\s*$", text, f"{corner} setup slack"), f"{corner} setup slack"),
        "hold": slack(one(r"^worst slack min (\S+)\s*$", text, f"{corner} hold slack"), f"{corner} hold slack"),
        "cells": number(one(r"^cells (\S+)\s*$", text, f"{corner} cells"), f"{corner} cells"),
        "core_area_um2": number(one(r"^core_area_um2 (\S+)\s*$", text, f"{corner} core area"), f"{corner} core area"),
    }
    if fig["cells"] < 1 or fig["cells"] != int(fig["cells"]):
        raise FlowError(f"{corner} report: {fig['cells']:g} cells")
    if fig["core_area_um2"] <= 0:
        raise FlowError(f"{corner} report: core area {fig['core_area_um2']:g} um2")
    return fig


def worst(corners: dict[str, dict[str, float]]) -> dict[str, float]:
    """Least setup and hold slack over the corners; one layout, so one cell count and area."""
    if set(corners) != set(CORNERS):
        raise FlowError(f"corners {sorted(corners)}, expected {list(CORNERS)}")
    for key in ("cells", "core_area_um2"):
        if len({c[key] for c in corners.values()}) != 1:
            raise FlowError(f"{key} differs between the corners: the reports are of different layouts")
    first = corners[CORNERS[0]]
    return {
        "setup_slack_ns": min(c["setup"] for c in corners.values()),
        "hold_slack_ns": min(c["hold"] for c in corners.values()),
        "cells": first["cells"],
        "core_area_um2": first["core_area_um2"],
    }


def parse_drc(log: str, report: str) -> int:
    """Violations after the detailed router's last iteration; its log and its report must agree."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("detailed route log: no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"detailed route: the log counts {count} violations, the report lists {listed}")
    return count


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return path.read_text(errors="replace")


def collect(work: Path) -> tuple[dict[str, float], dict[str, dict[str, float]], Path]:
    """Figures, each corner's figures and the gate-level netlist from one flow directory."""
    corners = {c: parse_sta(read(work / "sta" / f"{c}.rpt"), c) for c in CORNERS}
    fig = worst(corners)
    fig["violations"] = parse_drc(read(work / "logs" / STAGE / "5_2_route.log"),
                                  read(work / "reports" / STAGE / "5_route_drc.rpt"))
    netlist = work / "results" / STAGE / "6_final.v"
    if not re.search(r"^\s*module\s+tp_ctrl\b", read(netlist), re.MULTILINE):
        raise FlowError(f"{netlist}: no module tp_ctrl")
    return fig, corners, netlist


# ---- run -----------------------------------------------------------------------------------

def run_flow() -> None:
    RUN_LOG.parent.mkdir(parents=True, exist_ok=True)
    with RUN_LOG.open("w") as log:
        rc = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                            stdout=log, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        tail = RUN_LOG.read_text(errors="replace").splitlines()[-15:]
        raise FlowError("flow/run.sh exited with {}; the end of {}:\n{}".format(
            rc, RUN_LOG.relative_to(ROOT), "\n".join(tail)))


def gate_level(netlist: Path) -> tuple[int, int, list[str]]:
    """tp_ctrl's logic bench on the routed netlist with the kit's cell models."""
    run = subprocess.run(["bash", str(ROOT / "tools" / "gate_bench.sh"), str(netlist)], cwd=ROOT,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise FlowError(f"tools/gate_bench.sh exited with {run.returncode}: {run.stderr.strip()[-600:]}")
    cases = re.findall(r"^gate_cases = (\d+)$", run.stdout, re.MULTILINE)
    failures = re.findall(r"^gate_failures = (\d+)$", run.stdout, re.MULTILINE)
    if len(cases) != 1 or len(failures) != 1 or int(cases[0]) < 1:
        raise FlowError("tools/gate_bench.sh: no case count or no failure count")
    missed = [ln for ln in run.stdout.splitlines() if ln.startswith("FAIL")]
    return int(cases[0]), int(failures[0]), missed


def main() -> int:
    try:
        run_flow()
        fig, corners, netlist = collect(WORK)
        gate_cases, gate_failures, missed = gate_level(netlist)
    except FlowError as e:
        print(f"flow bench: {e}", file=sys.stderr)
        return 1
    for c in CORNERS:
        print(f"# {c}: setup slack {corners[c]['setup']:.4f} ns, hold slack {corners[c]['hold']:.4f} ns")
    print(f"setup_slack_ns = {fig['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {fig['hold_slack_ns']:.4f}")
    print(f"violations = {fig['violations']}")
    print(f"cells = {int(fig['cells'])}")
    print(f"core_area_um2 = {fig['core_area_um2']:.1f}")
    print(f"# gate-level netlist: {netlist.relative_to(ROOT)}; logic bench on it, zero delay")
    for line in missed:
        print(f"# gate level: {line}")
    print(f"gate_cases = {gate_cases}")
    print(f"gate_failures = {gate_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
