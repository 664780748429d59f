#!/usr/bin/env python3
"""The datasheet's table of electrical characteristics from one signoff run's values.csv."""

from __future__ import annotations

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "slow", "fast")

# Mismatch rows and the row whose spread they give
SPREAD_OF = {
    "startup_time_mismatch_tt": "startup_time",
    "startup_time_mismatch_slow": "startup_time",
    "loop_phase_margin_mismatch_tt": "loop_phase_margin",
    "loop_phase_margin_mismatch_corners": "loop_phase_margin",
    "period_spread": "startup_time",
}


class TableError(Exception):
    """A run or a configuration that cannot give the table."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    limit: str
    unit: str
    stretch: bool
    project: bool


def load_rows(config: Path) -> list[Row]:
    """Every [[spec]] row of a configuration and of the file it includes, in order."""
    if not config.is_file():
        raise TableError(f"no configuration {config}")
    doc = tomllib.loads(config.read_text())
    rows: list[Row] = []
    inc = doc.get("include")
    if inc:
        path = Path(inc) if Path(inc).is_file() else config.parent.parent / inc
        if not path.is_file():
            raise TableError(f"{config}: included {inc} not found")
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows.append(row_of(spec, project=False))
    for spec in doc.get("spec", []):
        rows.append(row_of(spec, project=True))
    if not rows:
        raise TableError(f"{config}: no [[spec]] row")
    return rows


def row_of(spec: dict, project: bool) -> Row:
    unit = spec.get("unit", "")
    if "max" in spec:
        limit = f"<= {spec['max']:g} {unit}".strip()
    elif "min" in spec:
        limit = f">= {spec['min']:g} {unit}".strip()
    else:
        limit = "reported"
    return Row(spec["name"], spec["figure"], limit, unit, bool(spec.get("stretch")), project)


def load_values(path: Path) -> dict[str, list[tuple[str, float]]]:
    """row -> [(where, value)] from signoff's values.csv."""
    if not path.is_file():
        raise TableError(f"no {path}")
    out: dict[str, list[tuple[str, float]]] = {}
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not signoff's values.csv (columns row, where, value)")
        for rec in reader:
            try:
                value = float(rec["value"])
            except ValueError:
                raise TableError(f"{path}: row {rec['row']} at {rec['where']}: '{rec['value']}' "
                                 "is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: row {rec['row']} at {rec['where']}: {rec['value']}")
            out.setdefault(rec["row"], []).append((rec["where"], value))
    if not out:
        raise TableError(f"{path}: no value")
    return out


def fmt(v: float) -> str:
    if v == 0:
        return "0"
    digits = max(0, 2 - int(math.floor(math.log10(abs(v)))))
    return f"{v:.{min(digits, 4)}f}"


def at_corner(values: list[tuple[str, float]], corner: str) -> str:
    """The worst-placed figure at one corner; a row split in parts or supplies shows each."""
    found = [(w, v) for w, v in values if w.split()[0] == corner and "sample" not in w]
    if not found:
        return "-"
    if len(found) == 1 and found[0][0] == corner:
        return fmt(found[0][1])
    return "; ".join(f"{fmt(v)} ({w.split(' ', 1)[1]})" if " " in w else fmt(v) for w, v in found)


def spread(name: str, values: dict[str, list[tuple[str, float]]]) -> str:
    parts = []
    for mm, of in SPREAD_OF.items():
        if of != name or mm not in values:
            continue
        if mm == "period_spread":
            for w, v in values[mm]:
                n = re.search(r"(\d+) samples", w)
                parts.append(f"period sigma/mean {100 * v:.2f} % ({w.split(',')[0]}"
                             + (f", {n.group(1)} samples)" if n else ")"))
            continue
        samples = [(w, v) for w, v in values[mm] if re.search(r"sample \d+$", w)]
        if not samples:
            raise TableError(f"mismatch row {mm}: no sample")
        groups: dict[str, list[float]] = {}
        for w, v in samples:
            groups.setdefault(re.sub(r"\s*sample \d+$", "", w), []).append(v)
        for g, vs in groups.items():
            s = statistics.stdev(vs) if len(vs) > 1 else 0.0
            parts.append(f"{g}: {fmt(min(vs))} to {fmt(max(vs))}, sigma {fmt(s)} ({len(vs)} samples)")
    return "; ".join(parts) if parts else "no mismatch run"


def basis(row: Row) -> str:
    bench = row.figure.split(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "gates" if row.name == "logic_gates" else "routed layout"
    return "extracted core"


def table(configs: list[tuple[Path, Path]], run: str) -> str:
    lines = [
        f"Run: {run}.",
        "",
        "| Row | Limit | tt | slow | fast | Mismatch spread | Basis |",
        "|---|---|---|---|---|---|---|",
    ]
    for config, values_csv in configs:
        values = load_values(values_csv)
        for row in load_rows(config):
            if row.name in SPREAD_OF:
                continue
            if row.name not in values:
                raise TableError(f"{values_csv}: no figure for row {row.name}")
            tags = [t for t, on in (("stretch", row.stretch), ("project", row.project)) if on]
            label = f"{row.name} ({', '.join(tags)})" if tags else row.name
            cells = [at_corner(values[row.name], c) for c in CORNERS]
            lines.append(f"| {label} | {row.limit} | " + " | ".join(cells)
                         + f" | {spread(row.name, values)} | {basis(row)} |")
    return "\n".join(lines) + "\n"


BEGIN = "<!-- generated by tools/datasheet_table.py (make datasheet); edit the generator, not the table -->"
END = "<!-- end of the generated table -->"


def into(doc: Path, text: str) -> None:
    """Replace the generated block of a document."""
    old = doc.read_text()
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        raise TableError(f"{doc}: no single generated block")
    head, rest = old.split(BEGIN)
    doc.write_text(head + BEGIN + "\n" + text + rest[rest.index(END):])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--pair", nargs=2, action="append", metavar=("CONFIG", "VALUES_CSV"), required=True,
                    help="a configuration and its run's spec/values.csv")
    ap.add_argument("--run", required=True, help="the run, for the caption")
    ap.add_argument("--into", type=Path, help="a document whose generated block to replace")
    a = ap.parse_args(argv)
    try:
        text = table([(Path(c), Path(v)) for c, v in a.pair], a.run)
        if a.into:
            into(a.into, text)
        else:
            sys.stdout.write(text)
    except TableError as e:
        print(f"datasheet_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
