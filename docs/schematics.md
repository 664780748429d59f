# The xschem leaves

Seven leaves are drawn in xschem (`xschem/`), each as its circuit: VDD at the top and VSS at the
bottom, current flowing down, signal from left to right, matched devices side by side, each
cascode above its unit, wires between pins, and the reason for each size in a short text beside
its device. The `.sch` and `.sym` files are the sources; `make netlists` writes
`build/netlist/CELL.spice` from each, and refuses a netlist with an unlabelled net (xschem's
netN). tp_core's level above tp_ptat and tp_opamp, with R, is hand-written
(`netlist/tp_core.spice`), as is the whole sensor (`netlist/tareperiod.spice`).

| Leaf | Devices | Wires | What it holds |
|---|---|---|---|
| tp_ptat | 60 | 339 | Q1 and Q2 (20 npn13G2 units each), the 5:1 cascoded PMOS mirror, its enable switches |
| tp_opamp | 21 | 94 | PMOS pair over an NMOS mirror with its tail copy, the second stage into four PTAT-sized diodes, Miller Cc with Rz, the start-up clamp |
| tp_mirror | 39 | 180 | the source and the sink copies with their steering pairs and dumps, the first-charge boost, the clamp and CT |
| tp_thresh | 9 | 48 | one PTAT copy into two stacked npn13G2 diodes: vh and vl |
| tp_comp | 68 | 334 | the PMOS-input comparator on five tail units, its cross-coupled load, the copies into the output stage, the phases and the threshold switches with their interlock |
| tp_startup | 10 | 68 | the zero-current sense and the pull-down on pg |
| tp_lvl | 15 | 126 | the level shifters from VDD_CORE: en_lv to EN and ENB, up to osc_lv |

Every device keeps the name the benches probe (xcmp.a, xmir.xmps1, xmir.xct, ...) and every
net its label. The devices' order in each file is the netlist's order, which the kit's
mismatch follows (each instance draws its mismatch in netlist order), so the order is part of
the design and stays as it is.

## Drawn from the device tables, netlist unchanged

The leaves were once written from Python device tables as grids of symbols joined by labels.
When they were redrawn by hand, each new netlist was compared with the old one as text, the
reference from a worktree of commit e3eaf9e (the last with the generated sheets):

    git worktree add /tmp/ref e3eaf9e && make -C /tmp/ref netlists
    make netlists
    for c in tp_ptat tp_opamp tp_mirror tp_thresh tp_comp tp_startup tp_lvl; do
      diff build/netlist/$c.spice /tmp/ref/build/netlist/$c.spice
    done

Each diff printed one changed line and no other: xschem's `** sch_path` header, which names
the sheet's folder (/work/main/xschem against /tmp/ref/xschem). Each pair was also compared
with netgen, `netgen -batch lvs "new.spice CELL" "old.spice CELL"
$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl`, which ended 'Circuits match
uniquely' for all seven. So no figure of the sensor moved through the
drawing. Each sheet was looked at as a picture (`xschem --svg`, turned into a PNG) before it
was taken.

xschem writes the kit's formats only with `PDK=ihp-sg13g2` in the environment, which the
Makefile exports; with another kit named there it writes `**.subckt` and `.end`, and the
netlist differs.
