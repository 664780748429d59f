# Design targets

These are the design's own aims, set tighter than the specification's limits to leave room for
layout and mismatch. They gate nothing; the limits stay in the specification's rows.

| Target | Aim | Figure | Run |
|---|---|---|---|
| I0 spread at tt | sigma(I0)/I0 <= 2 % | 1.29 % (30 samples, I0 in the core's resistor) | loop, B |
| Phase margin in every mismatch sample | >= 60 deg | 73.5 deg worst (fast sample 4) | loop, B |
| Loop UGF at slow | <= 1.5 MHz | 0.52 MHz | loop, B |
| Start-up at slow in every mismatch sample | <= 16 us | 14.06 us worst of 40 samples (3.0 V, sample 4) | startup, B |
| Break-before-make of every switch pair | > 0 at both edges | 0.036 ns worst (fast_low) | switches, C |
| Supply shift split per contributor | <= 0.185 % of T at fast in all | not measured: the psr bench gives the total only | - |
| Comparator delay at fast | 5 ns | not measured on the present cells: no bench in the project isolates it | - |
| Threshold kick on vh and vl | settled within 2 % of the half-period | not measured on the present cells | - |

Runs:

- B: the clean-clone CI run named in the README (commit 243609e); tp_core extracted, the other
  blocks schematic.
- C: `make crossings`, commit ff34a17, 2026-12-25 (docs/crossings.md); schematic.
