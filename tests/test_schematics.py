"""The committed xschem cells are what tools/schgen.py draws from their device tables."""

from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import schgen  # noqa: E402

TABLES = sorted((ROOT / "xschem" / "src").glob("tp_*.py"))


def test_every_cell_has_a_table():
    cells = {p.stem for p in (ROOT / "xschem").glob("tp_*.sch")}
    assert cells and cells == {p.stem for p in TABLES}


@pytest.mark.parametrize("table", TABLES, ids=lambda p: p.stem)
def test_committed_schematic_is_generated(table, tmp_path):
    schgen.write(table, tmp_path)
    for ext in (".sch", ".sym"):
        committed = (ROOT / "xschem" / f"{table.stem}{ext}").read_text()
        assert (tmp_path / f"{table.stem}{ext}").read_text() == committed, f"{table.stem}{ext}: run make schematics"


def test_a_device_without_a_reason_is_refused():
    cell = schgen.Cell("tp_x", [("VDD", "inout"), ("VSS", "inout")], [],
                       [schgen.nmos("M1", "VDD", "VDD", "VSS", "1u", "1u", " ")])
    with pytest.raises(ValueError, match="no reason"):
        cell.check()


def test_a_port_that_reaches_nothing_is_refused():
    cell = schgen.Cell("tp_x", [("VDD", "inout"), ("VSS", "inout"), ("a", "in")], [],
                       [schgen.nmos("M1", "VDD", "VDD", "VSS", "1u", "1u", "size")])
    with pytest.raises(ValueError, match="reaches no device"):
        cell.check()
