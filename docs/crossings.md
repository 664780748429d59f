# Crossings of the corners

The sign-off corners pair process, supply, temperature and passives in one direction. Each
block's shortest bench runs once more where the ranges cross: slow and cold (the slow corner
itself), fast and hot at the low supply, each MOS process against the passives of the other
end, and the skewed MOS corners (sf: slow NMOS and fast PMOS; fs the reverse), hot and cold at
both supply ends. Hot takes the passives of the fast corner (low R and CT: the highest current
and the shortest period, against the comparator's delay), cold those of the slow corner (high
R: the lowest current and the least headroom). The corners are defined in
`crossings/crossings.toml`.

| Corner | MOS | VDD | Temp | rhigh, cap_cmim | npn | VDD_CORE |
|---|---|---|---|---|---|---|
| slow | ss | 3.0 V | -40 C | wcs | wcs | 1.08 V |
| fast_low | ff | 3.0 V | 125 C | bcs | bcs | 1.08 V |
| ss_bcs | ss | 3.0 V | -40 C | bcs | wcs | 1.08 V |
| ff_wcs | ff | 3.6 V | 125 C | wcs | bcs | 1.32 V |
| sf_hot_low, sf_hot_high | sf | 3.0 V, 3.6 V | 125 C | bcs | bcs | 1.08 V, 1.32 V |
| sf_cold_low, sf_cold_high | sf | 3.0 V, 3.6 V | -40 C | wcs | wcs | 1.08 V, 1.32 V |
| fs_hot_low, fs_hot_high | fs | 3.0 V, 3.6 V | 125 C | bcs | bcs | 1.08 V, 1.32 V |
| fs_cold_low, fs_cold_high | fs | 3.0 V, 3.6 V | -40 C | wcs | wcs | 1.08 V, 1.32 V |

## Results

Run: `make crossings NPROC=4` on the sources of commit 25d3704, 2026-12-25, 32 minutes with
the model bench and a noise study running beside it on 8 cores. The benches ran with tp_core
extracted from its drawn layout and the other blocks as schematics, without mismatch samples;
the headroom bench ran on the schematic core (it probes devices by name). The tables are
tools/crossings_table.py's output for that run.

| Corner | loop pm_deg | loop dc_gain_db | loop ugf_mhz | loop i0_ua | switches gap_ns | startup t_start_us | startup period_us | supply idd_on_ua | supply idd_off_ua | conv4 code_err_lsb | conv4 code |
|---|---|---|---|---|---|---|---|---|---|---|---|
| row limit | >= 55 deg | - | - | - | >= 0 ns | <= 20 us | - | <= 60 uA at tt only | <= 1 uA | <= 1 LSB | - |
| slow | 83.0 | 56.5 | 0.52 | 0.528 | 0.110 | 13.22 | 6.816 | 16.1 | 6.2e-05 | 0.496 | 872 |
| fast_low | 74.0 | 47.6 | 0.87 | 2.260 | 0.038 | 2.74 | 0.936 | 69.0 | 0.0059 | 0.231 | 120 |
| ss_bcs | 73.9 | 55.2 | 0.73 | 0.879 | 0.080 | 7.31 | 3.401 | 26.6 | 6.2e-05 | 0.672 | 436 |
| ff_wcs | 81.6 | 49.8 | 0.65 | 1.357 | 0.076 | 4.31 | 1.822 | 42.8 | 0.0074 | 0.287 | 233 |
| sf_hot_low | 74.5 | 43.6 | 0.83 | 2.260 | 0.052 | 2.60 | 0.937 | 68.6 | 0.0022 | 0.959 | 119 |
| sf_hot_high | 75.4 | 43.3 | 0.78 | 2.260 | 0.054 | 1.93 | 0.938 | 69.7 | 0.0027 | 0.028 | 120 |
| sf_cold_low | 81.8 | 56.6 | 0.57 | 0.528 | 0.090 | 12.89 | 6.816 | 16.3 | 6e-05 | 0.553 | 873 |
| sf_cold_high | 82.1 | 56.1 | 0.55 | 0.528 | 0.080 | 11.98 | 6.817 | 17.0 | 7.1e-05 | 0.405 | 873 |
| fs_hot_low | 75.1 | 48.7 | 0.83 | 2.260 | 0.026 | 2.83 | 0.918 | 68.6 | 0.0023 | 0.524 | 117 |
| fs_hot_high | 74.6 | 48.8 | 0.84 | 2.260 | 0.028 | 2.07 | 0.920 | 69.8 | 0.0029 | 0.270 | 118 |
| fs_cold_low | 82.8 | 56.2 | 0.54 | 0.528 | 0.090 | 13.01 | 6.810 | 16.3 | 6e-05 | 0.275 | 872 |
| fs_cold_high | 82.7 | 53.7 | 0.54 | 0.528 | 0.080 | 12.39 | 6.810 | 17.0 | 6.1e-05 | 0.281 | 872 |

Every deck gives a value at every crossing, and every row whose conditions a crossing meets
holds there. The startup deck first stopped at fs_cold_low ('timestep too small' in a core
npn13G2 1.3 us after enable); its step limit is now 4 ns (failure 58), and the case starts in
13.0 us. The thinnest figures are the conversion's 0.959 LSB at sf_hot_low and the switches'
0.026 ns at fs_hot_low: the 4-period count at 125 C is about 120 clocks, where the clock's
phase against the oscillator alone moves the code by up to one LSB, and the fs corner's slow
PMOS turn-on narrows the sink pair's break-before-make. `make crossings` exits 1 with the supply
row marked missed at the hot crossings: the enabled supply current is 68.6 to 69.8 uA there,
against the 60 uA of a row whose limit holds at 3.3 V, 27 C and the typical corner only (the
datasheet gives the current at every corner and temperature).

## Headroom of the input pairs

PSP's Vds - Vdsat of the opamp's input pair (xop.xm1, xm2) in the running core, and of the
comparator's (xcmp.xmp1, xmp2) 10 mV before each trip, with vc replaced by a slow triangle
(benches/headroom.sp), the lesser of each pair:

| Corner | opamp pair, mV | comparator pair at vh, mV | comparator pair at vl, mV |
|---|---|---|---|
| tt | 429 | 1134 | 476 |
| fast | 120 | 763 | 227 |
| slow | 619 | 1378 | 634 |
| fast_low | 120 | 763 | 227 |
| ss_bcs | 601 | 1390 | 638 |
| ff_wcs | 154 | 748 | 230 |
| sf_hot_low | 65 | 693 | 159 |
| sf_hot_high | 65 | 693 | 159 |
| sf_cold_low | 567 | 1317 | 574 |
| sf_cold_high | 567 | 1317 | 574 |
| fs_hot_low | 167 | 820 | 284 |
| fs_hot_high | 167 | 820 | 284 |
| fs_cold_low | 667 | 1442 | 699 |
| fs_cold_high | 667 | 1442 | 699 |

Every pair stays in saturation at every crossing. The opamp's pair has the least room hot: its
source sits a PMOS Vgs above Vbe, which is about 0.54 V at 125 C, and its drains at the NMOS
mirror's Vgs, so at sf (slow NMOS, high Vgs; fast PMOS, low Vgs) 65 mV are left, about 2 UT.
That is where the loop's DC gain is lowest, 43.3 to 43.6 dB, and the phase margin is still
74.5 deg. No row fails there, so the opamp is left as it is. At that gain its input error
moves with process and temperature, which a model fitted at each corner takes in; the model
bench runs at tt, slow and fast only, not at sf. The comparator's pair has the least room at
vl, hot: 159 mV at sf.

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
