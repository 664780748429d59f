# Crossings of the corners

The sign-off corners pair process, supply, temperature and passives in one direction. We ran
each block's shortest bench once more where the ranges cross: slow and cold (the slow corner
itself), fast and hot at the low supply, and each MOS process against the passives of the other
end. The corners are defined in `crossings/crossings.toml`.

| Corner | MOS | VDD | Temp | rhigh, cap_cmim | npn | VDD_CORE |
|---|---|---|---|---|---|---|
| slow | ss | 3.0 V | -40 C | wcs | wcs | 1.08 V |
| fast_low | ff | 3.0 V | 125 C | bcs | bcs | 1.08 V |
| ss_bcs | ss | 3.0 V | -40 C | bcs | wcs | 1.08 V |
| ff_wcs | ff | 3.6 V | 125 C | wcs | bcs | 1.32 V |

## Results

Run: `make crossings` (`signoff sim -j 6 crossings/crossings.toml loop switches startup supply
conv4 --corner slow,fast_low,ss_bcs,ff_wcs --samples 0`) on the sources of commit 16c58b1,
2026-12-25, 5 min 44 s. The core tp_core is its extraction from the drawn layout; the other
blocks are schematic. Mismatch samples were left out.

| Bench | Figure | slow | fast_low | ss_bcs | ff_wcs | Row limit |
|---|---|---|---|---|---|---|
| loop | pm_deg | 83.0 | 74.0 | 73.9 | 81.6 | >= 55 deg |
| loop | ugf_mhz | 0.52 | 0.87 | 0.73 | 0.65 | - |
| loop | i0_ua | 0.528 | 2.260 | 0.879 | 1.357 | - |
| switches | gap_ns | 0.11 | 0.038 | 0.08 | 0.076 | >= 0 ns |
| startup | t_start_us | 13.22 | 2.74 | 7.31 | 4.31 | <= 20 us |
| startup | period_us | 6.816 | 0.936 | 3.401 | 1.823 | - |
| supply | idd_on_ua | 16.1 | 69.0 | 26.6 | 42.8 | <= 60 uA at tt only |
| supply | idd_off_ua | 0.00006 | 0.0059 | 0.00006 | 0.0074 | <= 1 uA |
| conv4 | code_err_lsb | 0.496 | 0.231 | 0.672 | 0.287 | <= 1 LSB |
| conv4 | code | 872 | 120 | 436 | 233 | - |

Every block works at every crossing, and every row whose conditions the crossing meets holds.
`make crossings` still exits 1: signoff marks the supply row missed at fast_low, where the
enabled supply current is 69.0 uA against the 60 uA of a row whose limit applies at 3.3 V,
27 C and the typical corner only. The sensor's current follows I0, which is 2.26 uA at 125 C
on bcs resistors. With the schematic core (commit ff34a17) the same crossing gave 70.4 uA, and
the fast sign-off corner (ff, 3.6 V, 125 C) 71.6 uA. No block needed mending, so no crossing
was added as a row.

## The 1 ms supply ramp at fast

The slow-ramp case (VDD from 0 V in 1 ms with en_lv high) simulates some 400 periods at the fast
corner, at about 550 time points a period, and takes 13 to 19 minutes. It runs outside CI by
`make slow-ramp-fast`; CI holds the row slow_ramp_start_time at tt and slow.

| Run | Core | t_ramp_us | I0 at the end | Wall time |
|---|---|---|---|---|
| `signoff sim signoff/tareperiod.toml ramp_slow --corner fast --samples 0`, commit ff34a17, 2026-12-25 | schematic | 1.46 (limit 20) | 2.261 uA | 19 min 18 s, with 8 to 10 other runs on 8 cores |
| `make slow-ramp-fast`, sources of commit 16c58b1, 2026-12-25 | extracted | 2.25 (limit 20) | 2.262 uA | 12 min 55 s, with two to four other runs on 8 cores |

Step limits of 20 and 50 ns gave 1.49 and 1.51 us in about 17 minutes each, so the step limit
does not set the run time. A truncation tolerance of 3 or 7, or a reltol of 1e-3, stopped the run
at the core's start near VDD = 1.3 V, and a truncation tolerance of 7 applied after start-up
stopped the oscillator, so the sign-off's tolerances stay.
