# tp_core layout

tp_core, the PTAT generator with its opamp, its 5:1 mirror and its resistor, is drawn in Magic
by `layout/tp_core.tcl`, which sources one script for each part and places the three cells:

| Cell | Script | Holds | Size (um) |
|---|---|---|---|
| tp_core_q | layout/tp_core_q.tcl | Q1 (20 x npn13G2 Nx 1), Q2 (20 x Nx 4), 8 dummies, R1 | 115.0 x 40.4 |
| tp_core_mir | layout/tp_core_mir.tcl | the 5:1 cascoded PMOS mirror, pc bias, enables | 44.3 x 24.9 |
| tp_core_op | layout/tp_core_op.tcl | tp_opamp: pair, NMOS mirror, second stage, Cc, Rz, clamp | 65.5 x 54.2 |

`make layout` writes build/layout/tp_core.gds (not committed). The npn13G2 at Nx 1 is the
kit's cell from sg13g2_pr.gds; at Nx 4 it is the kit's KLayout PCell, written as a fixed cell
by `layout/npn_nx4.py`. Both are read into Magic after `gds readonly true`. Magic's rhigh lacks
EXTBlock and nSD, which `layout/fix_res.py` adds to the GDS.

![tp_core](tp_core_layout.png)

The picture is made by `make layout-png` (tools/layout_png.py) from the GDS of commit
`038de74`.

## Floorplan

The npn array and R1 fill the bottom of the cell. The mirror sits above the array's left end,
so that na and nb come straight down to Q1 and R1, and the opamp sits to its right. Between
the array and the two upper blocks a 4 um channel carries node A on Metal3, node B on Metal4
and the array's VSS on Metal3. Between the mirror and the opamp, one Metal4 track for each of
VDD, VSS, pc, pg, EN and ENB joins the two blocks' pads by short Metal3 stubs. The blocks use
Metal1 and Metal2 only, except the Miller capacitor's plates (Metal5 and TopMetal1 inside its
footprint). Every port is labelled in the top cell: the shared nets on their Metal4 tracks,
og on Metal2 at the opamp's top edge.

## Matching

- npn13G2: Q1 and Q2 are 20 instances each (Nx 1 and Nx 4), because the kit draws its Is
  mismatch per instance, so a single row of one Q1 among four Q2 does not apply. Four rows of
  ten units, holding Q1:Q2 = 4:6, 6:4, 6:4, 4:6, each row mirrored about
  one vertical axis and every row centred on it, so both centroids lie at the array's centre
  (57.0, 17.2 um in the cell). A dummy Nx 1 unit with every terminal on VSS closes each row.
  Neighbouring units share their substrate ring, which is contacted on both sides of every
  unit, so every collector is within about 4 um of a tie.
- The 5:1 mirror: every 2 um unit and its cascode are two 1 um halves, placed as
  D A1 A2 A3 B A4 A5 A5 A4 B A3 A2 A1 D, each unit's halves symmetric about the centre and
  strapped at their mid node, with the cascode row directly below the unit row.
- The opamp's input pair: eight 15 um units in ABBA BAAB in one NWell tied to the tail. The
  NMOS mirror: four 3 um halves in ABBA. Rz is one rhigh body and Cc sits beside the second
  stage.
- R1: one straight rhigh body, 2 um x 112 um, along the top of the array.

The 1 um halves are not the 2 um units of the other blocks' PTAT copies, which are still
schematic. In the CI run of commit 243609e the period at tt is 2.874 us with the drawn core,
against 2.767 us with the schematic core in the CI run of commit a28b88c, while I0 stays at
0.999 uA. The noise bench of the same run finds tp_mirror's source current at 0.960 uA with I0
at 0.999 uA at tt, and 0.498 uA with I0 at 0.528 uA at slow; on the schematic core the two are
equal (0.9986 uA at tt, `signoff sim --schematic` of the noise bench on the same sources). The
other blocks' copies thus carry 4 to 6 % less than I0. The two-point trim takes out a fixed
ratio; how far the ratio moves over temperature is for the model bench to show, and the other
blocks' PTAT copies should be drawn as the same 1 um fingers when they are laid out.

## Figures

From `signoff run signoff/tp_core.toml` and the rule-margin step of `make test` in the
clean-clone CI run of commit f28933c; the per-net sums are taken from the extraction that the
benches simulate (build/layout/tp_core_pex.spice of the same run):

| Figure | Value |
|---|---|
| Area (signoff, tp_core.area_um2) | 11,658 um2 (118.5 x 98.6 um) |
| Wiring capacitance (signoff, tp_core.wiring_fF) | 464.8 fF |
| of which on node B (nb), R1's body share included | 61.8 fF |
| node A (na), with 23 fF from na to nq along the array's buses | 116.1 fF |
| pg / pc / og | 49.6 / 24.2 / 27.2 fF |
| LU.b: largest distance from N+ active outside NWell to a substrate tie | 9.12 um (20 um allowed) |
| Wide-line spacing, least margin (Metal1, 0.26 um against 0.22 um) | 0.040 um |

The capacitances are Magic's (capacitance only, no wire resistance), summed over each net's
coupling capacitors.

tools/rulemargins.py measures the two rules on the GDS, and `make test` stops where either
margin is negative. The DRC verdict is otherwise signoff's, which runs the kit's whole KLayout
deck. That deck's wide-line rules (M1.e, M1.f, M2.e to M5.f) check metal against the wide
part of the same layer with KLayout's shielding, under which the wide line's own edge hides
the space to another wide line; they flag a space only where the line across it is narrow. So
rulemargins.py takes every space on the layer under 2 um whose run is over 1 um (10 um), and
counts it where a wide part on either side faces the other line over that run.

## Extraction in the benches

Every bench of tareperiod simulates tp_core's extraction. Magic's netlist is taken through
tools/pex_params.py, which drops the shorted dummies (as LVS does), gives every npn13G2 the
schematic's selft=0 and names R1 XR1, so that the benches' probe of I0
(@n.xdut.xcore.xr1.nr1[ibody]) is the same on the schematic and the extraction. signoff checks
that this file matches the schematic and keeps Magic's capacitance.

Magic gives each rhigh body a node of its own that carries only the body's capacitance to the
substrate and its neighbours: 32.7 fF for R1 and 6.9 fF for Rz. Such a node has no DC solution,
so pex_params.py moves each body's capacitance, half and half, onto its resistor's two ends, as
a pi model of the distributed body would. It pairs bodies and resistors by size, the largest
body with the largest resistor, and stops if their counts differ.
