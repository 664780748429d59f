"""Known-answer tests of the report parsing in tools/flow_bench.py."""

from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

STAGE = flow_bench.STAGE


def sta(corner: str, setup: str, hold: str, cells: str = "212", area: str = "9804.25") -> str:
    return f"""corner {corner}
Startpoint: start (input port clocked by clk)
Endpoint: timer[1]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
                                19.2416   slack (MET)
worst slack max {setup}
worst slack min {hold}
cells {cells}
core_area_um2 {area}
"""


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 374 violations.
[INFO DRT-0199]   Number of violations = 539.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 21.12, 30.66 ) - ( 21.34, 30.87 ) on Layer Metal2
"""


def tree(tmp: Path, slow: str, fast: str, last: int = 0, report: str = "") -> Path:
    work = tmp / "flow"
    (work / "sta").mkdir(parents=True)
    (work / "sta" / "slow.rpt").write_text(slow)
    (work / "sta" / "fast.rpt").write_text(fast)
    for sub in ("logs", "reports", "results"):
        (work / sub / STAGE).mkdir(parents=True)
    (work / "logs" / STAGE / "5_2_route.log").write_text(ROUTE_LOG.format(last=last))
    (work / "reports" / STAGE / "5_route_drc.rpt").write_text(report)
    (work / "results" / STAGE / "6_final.v").write_text("module tp_ctrl (clk);\n input clk;\nendmodule\n")
    return work


# ---- one corner ----------------------------------------------------------------------------

def test_known_slacks():
    fig = flow_bench.parse_sta(sta("slow", "4.6281", "0.3153"), "slow")
    assert fig == {"setup": 4.6281, "hold": 0.3153, "cells": 212, "core_area_um2": 9804.25}


def test_negative_slack_kept():
    fig = flow_bench.parse_sta(sta("fast", "-0.0412", "-1.5"), "fast")
    assert fig["setup"] == -0.0412
    assert fig["hold"] == -1.5


def test_swapped_corner_report_fails():
    with pytest.raises(FlowError, match="corner fast"):
        flow_bench.parse_sta(sta("slow", "1", "1"), "fast")


@pytest.mark.parametrize("setup,hold", [("INF", "0.2"), ("0.2", "nan"), ("4.6x", "0.2"), ("1e30", "0.2"),
                                        ("0.2", "-1000000000000000019884624838656.0000")])
def test_garbled_or_untimed_slack_fails(setup, hold):
    with pytest.raises(FlowError):
        flow_bench.parse_sta(sta("slow", setup, hold), "slow")


def test_missing_or_doubled_line_fails():
    text = sta("slow", "1.0", "0.5")
    with pytest.raises(FlowError, match="hold"):
        flow_bench.parse_sta(text.replace("worst slack min 0.5\n", ""), "slow")
    with pytest.raises(FlowError, match="setup"):
        flow_bench.parse_sta(text + "worst slack max 0.9\n", "slow")
    with pytest.raises(FlowError):
        flow_bench.parse_sta("", "slow")


def test_bad_cell_count_or_area_fails():
    with pytest.raises(FlowError):
        flow_bench.parse_sta(sta("slow", "1", "1", cells="0"), "slow")
    with pytest.raises(FlowError):
        flow_bench.parse_sta(sta("slow", "1", "1", cells="12.5"), "slow")
    with pytest.raises(FlowError):
        flow_bench.parse_sta(sta("slow", "1", "1", area="-3"), "slow")


# ---- worst of the corners ------------------------------------------------------------------

def corners(slow: tuple[float, float], fast: tuple[float, float]) -> dict[str, dict[str, float]]:
    return {name: {"setup": s, "hold": h, "cells": 212, "core_area_um2": 9804.25}
            for name, (s, h) in (("slow", slow), ("fast", fast))}


def test_worst_either_way_round():
    # setup worst at slow, hold worst at fast
    fig = flow_bench.worst(corners(slow=(2.0, 0.40), fast=(5.0, 0.10)))
    assert (fig["setup_slack_ns"], fig["hold_slack_ns"]) == (2.0, 0.10)
    # and the other way round
    fig = flow_bench.worst(corners(slow=(5.0, 0.10), fast=(2.0, 0.40)))
    assert (fig["setup_slack_ns"], fig["hold_slack_ns"]) == (2.0, 0.10)


def test_worst_keeps_a_negative_slack():
    fig = flow_bench.worst(corners(slow=(-0.3, 0.2), fast=(0.3, -0.05)))
    assert (fig["setup_slack_ns"], fig["hold_slack_ns"]) == (-0.3, -0.05)


def test_corners_of_different_layouts_fail():
    c = corners(slow=(1.0, 0.2), fast=(1.0, 0.2))
    c["fast"]["cells"] = 213
    with pytest.raises(FlowError, match="cells"):
        flow_bench.worst(c)


def test_missing_corner_fails():
    c = corners(slow=(1.0, 0.2), fast=(1.0, 0.2))
    del c["fast"]
    with pytest.raises(FlowError):
        flow_bench.worst(c)


# ---- routing DRC ---------------------------------------------------------------------------

def test_drc_last_count():
    assert flow_bench.parse_drc(ROUTE_LOG.format(last=0), "") == 0
    assert flow_bench.parse_drc(ROUTE_LOG.format(last=2), VIOLATION * 2) == 2


def test_drc_log_and_report_disagree_fails():
    with pytest.raises(FlowError, match="report lists 1"):
        flow_bench.parse_drc(ROUTE_LOG.format(last=3), VIOLATION)
    with pytest.raises(FlowError):
        flow_bench.parse_drc(ROUTE_LOG.format(last=0), VIOLATION)


def test_drc_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow_bench.parse_drc("[INFO DRT-0198] Complete detail routing.\n", "")


# ---- a whole flow directory ----------------------------------------------------------------

def test_collect_known_tree(tmp_path):
    work = tree(tmp_path, sta("slow", "4.6281", "0.3153"), sta("fast", "4.8481", "0.0955"),
                last=1, report=VIOLATION)
    fig, each, netlist = flow_bench.collect(work)
    assert fig == {"setup_slack_ns": 4.6281, "hold_slack_ns": 0.0955, "cells": 212,
                   "core_area_um2": 9804.25, "violations": 1}
    assert each["slow"]["hold"] == 0.3153
    assert netlist == work / "results" / STAGE / "6_final.v"


@pytest.mark.parametrize("gone", ["sta/fast.rpt", "sta/slow.rpt", f"logs/{STAGE}/5_2_route.log",
                                  f"reports/{STAGE}/5_route_drc.rpt", f"results/{STAGE}/6_final.v"])
def test_collect_missing_file_fails(tmp_path, gone):
    work = tree(tmp_path, sta("slow", "1", "0.5"), sta("fast", "2", "0.4"))
    (work / gone).unlink()
    with pytest.raises(FlowError, match="missing"):
        flow_bench.collect(work)


def test_collect_reports_swapped_fails(tmp_path):
    work = tree(tmp_path, sta("fast", "1", "0.5"), sta("slow", "2", "0.4"))
    with pytest.raises(FlowError, match="corner slow"):
        flow_bench.collect(work)


def test_collect_garbled_netlist_fails(tmp_path):
    work = tree(tmp_path, sta("slow", "1", "0.5"), sta("fast", "2", "0.4"))
    (work / "results" / STAGE / "6_final.v").write_text("\x00\x01 garbled")
    with pytest.raises(FlowError, match="no module"):
        flow_bench.collect(work)
