#!/usr/bin/env python3
"""schgen.py: writes tareperiod's xschem leaf cells from their device tables.

Each leaf cell is described once, in xschem/src/<cell>.py: its ports in order, a few lines of
notes, and a table of devices, each with its nets, its size and the reason for that size. This
tool draws the table as an xschem schematic, xschem/<cell>.sch, and its symbol, xschem/<cell>.sym:
the kit's symbols at rotation 0 on a grid, a lab_pin on every pin point (xschem joins pins by
label), the reason as a text beside each device, and the ports as ipin/opin/iopin in order. The
symbol's pin order is the subcircuit's port order. Both files say that they are generated and
from where: edit the device table, then run `make schematics`.

    python3 tools/schgen.py xschem/src/tp_comp.py [...]   # writes xschem/tp_comp.sch and .sym
"""

from __future__ import annotations

import importlib.util
import sys
from dataclasses import dataclass, field
from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"

# Pin points of the kit's symbols at rotation 0 (sg13g2_pr/*.sym, 'B 5' boxes).
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "npn": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    "rhigh": {"P": (0, -30), "M": (0, 30)},
    "cmim": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOL = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "npn": "sg13g2_pr/npn13G2.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
}
COLS = 4          # devices a row
DX, DY = 800, 220  # grid pitch: room for a reason of a line or two beside each device


@dataclass
class Device:
    name: str
    kind: str
    nets: dict[str, str]
    size: dict[str, str]
    why: str

    def attributes(self) -> str:
        s = self.size
        if self.kind in ("nmos", "pmos"):
            return (f"name={self.name} l={s['l']} w={s['w']} ng=1 m=1 model=sg13_hv_{self.kind} "
                    "spiceprefix=X")
        if self.kind == "npn":
            # selft=0: the kit's thermal node stalls Newton when cold or off, and the heating
            # at these currents is below 10 mK
            return (f"name={self.name} model=npn13G2 spiceprefix=X Nx={s.get('nx', '1')} "
                    "format=\"@spiceprefix@name @pinlist @model Nx=@Nx selft=0\"")
        if self.kind == "rhigh":
            return (f"name={self.name} w={s['w']} l={s['l']} model=rhigh body={self.nets['body']} "
                    "spiceprefix=X b=0 m=1")
        if self.kind == "cmim":
            return f"name={self.name} model=cap_cmim w={s['w']} l={s['l']} m=1 spiceprefix=X"
        raise ValueError(f"{self.name}: unknown kind {self.kind}")


def _si(v: str) -> str:
    """'24.4u' -> '24.4e-6': the kit's rhigh and cap_cmim symbols compute with plain numbers."""
    return v[:-1] + "e-6" if v.endswith("u") else v


def nmos(name, d, g, s, w, l, why, b="VSS") -> Device:
    return Device(name, "nmos", {"D": d, "G": g, "S": s, "B": b}, {"w": w, "l": l}, why)


def pmos(name, d, g, s, w, l, why, b="VDD") -> Device:
    return Device(name, "pmos", {"D": d, "G": g, "S": s, "B": b}, {"w": w, "l": l}, why)


def npn(name, c, b, e, why, sub="VSS") -> Device:
    return Device(name, "npn", {"C": c, "B": b, "E": e, "S": sub}, {"nx": "1"}, why)


def rhigh(name, p, m, w, l, why, body="VSS") -> Device:
    return Device(name, "rhigh", {"P": p, "M": m, "body": body}, {"w": _si(w), "l": _si(l)}, why)


def cmim(name, top, bottom, w, l, why) -> Device:
    return Device(name, "cmim", {"c0": top, "c1": bottom}, {"w": _si(w), "l": _si(l)}, why)


@dataclass
class Cell:
    name: str
    ports: list[tuple[str, str]]          # (name, in | out | inout), in subcircuit order
    notes: list[str]
    devices: list[Device] = field(default_factory=list)
    source: str = ""
    unused: dict[str, str] = field(default_factory=dict)  # port: why no device needs it

    def check(self) -> None:
        names = [d.name for d in self.devices]
        dup = {n for n in names if names.count(n) > 1}
        if dup:
            raise ValueError(f"{self.name}: devices named twice: {', '.join(sorted(dup))}")
        for d in self.devices:
            if not d.why.strip():
                raise ValueError(f"{self.name}: {d.name} has no reason for its size")
            missing = set(PINS[d.kind]) - set(d.nets)
            if missing:
                raise ValueError(f"{self.name}: {d.name} leaves pins {', '.join(sorted(missing))} unconnected")
        nets = {n for d in self.devices for p, n in d.nets.items() if p != "body"}
        for p, _ in self.ports:
            if p not in nets and p not in self.unused:
                raise ValueError(f"{self.name}: port {p} reaches no device (list it in UNUSED with a reason)")

    def schematic(self) -> str:
        out = [HEADER + "K {}\nV {}\nS {}\nE {}"]
        out.append(f"T {{Generated by tools/schgen.py from {self.source}: edit the device table there, then "
                   "make schematics.}} -600 -320 0 0 0.2 0.2 {}")
        notes = self.notes + [f"Port {p} reaches no device: {why}" for p, why in self.unused.items()]
        for i, t in enumerate(notes):
            out.append(f"T {{{t}}} -600 {-280 + 25 * i} 0 0 0.2 0.2 {{}}")
        label = 0
        for i, d in enumerate(self.devices):
            x, y = DX * (i % COLS), DY * (i // COLS) + 100
            out.append(f"C {{{SYMBOL[d.kind]}}} {x} {y} 0 0 {{{d.attributes()}}}")
            for pin, (dx, dy) in PINS[d.kind].items():
                label += 1
                flip = 1 if dx > 0 else 0
                out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic "
                           f"lab={d.nets[pin]}}}")
            out.append(f"T {{{d.name}: {d.why}}} {x + 60} {y - 40} 0 0 0.15 0.15 {{}}")
        for i, (p, direction) in enumerate(self.ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
            out.append(f"C {{{sym}}} -600 {100 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}")
        return "\n".join(out) + "\n"

    def symbol(self, about: str) -> str:
        left = [p for p in self.ports if p[1] != "out"]
        right = [p for p in self.ports if p[1] == "out"]
        h = 20 * max(len(left), len(right)) + 20
        out = [HEADER + 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}',
               f"P 4 5 -80 -20 80 -20 80 {h} -80 {h} -80 -20 {{}}"]
        li = ri = 0
        for p, direction in self.ports:  # B boxes in port order: the subcircuit's pin order
            if direction == "out":
                y, ri = 20 * ri, ri + 1
                out += [f"L 4 80 {y} 100 {y} {{}}",
                        f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={p} dir={direction}}}",
                        f"T {{{p}}} 75 {y - 5} 0 1 0.15 0.15 {{}}"]
            else:
                y, li = 20 * li, li + 1
                out += [f"L 4 -100 {y} -80 {y} {{}}",
                        f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={p} dir={direction}}}",
                        f"T {{{p}}} -75 {y - 5} 0 0 0.15 0.15 {{}}"]
        out += [f"T {{@symname}} -40 {h + 5} 0 0 0.25 0.25 {{}}",
                "T {@name} -40 -45 0 0 0.2 0.2 {}",
                f"T {{{about}}} -80 {h + 30} 0 0 0.12 0.12 {{}}",
                f"T {{Generated by tools/schgen.py from {self.source}}} -80 {h + 45} 0 0 0.1 0.1 {{}}"]
        return "\n".join(out) + "\n"


def load(path: Path) -> tuple[Cell, str]:
    spec = importlib.util.spec_from_file_location(path.stem, path)
    mod = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(Path(__file__).parent))
    spec.loader.exec_module(mod)
    cell = Cell(mod.CELL, mod.PORTS, mod.NOTES, mod.DEVICES, source=f"xschem/src/{path.name}",
                unused=getattr(mod, "UNUSED", {}))
    cell.check()
    return cell, mod.ABOUT


def write(path: Path, outdir: Path) -> None:
    cell, about = load(path)
    (outdir / f"{cell.name}.sch").write_text(cell.schematic())
    (outdir / f"{cell.name}.sym").write_text(cell.symbol(about))


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    outdir = Path(__file__).resolve().parents[1] / "xschem"
    if args and args[0] == "--out":
        outdir, args = Path(args[1]), args[2:]
    if not args:
        print(__doc__)
        return 2
    for a in args:
        write(Path(a), outdir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
