# The real-number model

`model/tareperiod_model.sv` is the sensor as SystemVerilog reals: enable in, the oscillator out,
supply and temperature as real inputs, I0 and the supply current as real outputs. Its
parameters are fitted at each corner by the model bench (`tools/model_bench.py`) to block
sweeps of the transistor-level cells, and the model is then compared with the whole sensor in
ngspice. It is never fitted to the whole sensor's period.

## Equations

With theta in kelvin, d = theta - 27 C and UT = k theta / q:

    R     = R0 (1 + TC1 d + TC2 d^2)                          the core's rhigh
    I0    = (UT ln 20 + VOS) / R                              PTAT core
    Isrc  = I0 (KSRC0 + KSRC1 d + KSRC2 d^2)                  source copy
    Isnk  = I0 (KSNK0 + KSNK1 d + KSNK2 d^2)                  sink copy
    IS    = IS0 (theta/THN)^(XIS/NF) exp(-EA (1 - theta/THN) / (NF UT))
    Vsw   = NF UT ln(I0 / IS)                                 Vbe law at PTAT bias
    E_r   = (Isrc + Isnk) td_r + Q_r                          charge past the upper trip
    E_f   = (Isrc + Isnk) td_f + Q_f                          charge past the lower trip
    t_hi  = (Ceff_r Vsw + E_f) / Isrc                         charging
    t_lo  = (Ceff_f Vsw + E_r) / Isnk                         discharging
    T     = t_hi + t_lo
          = Ceff Vsw (1/Isrc + 1/Isnk)                        main term
          + (Isrc + Isnk) (td_r/Isnk + td_f/Isrc)             comparator delay to reversal
          + Q_r/Isnk + Q_f/Isrc                               steering edge charge

Ceff_r and Ceff_f are linear in d; td_r, td_f, Q_r and Q_f quadratic. Vsw is the difference of
the comparator's two trip points with tp_thresh attached, so the comparator's offsets sit in
it; td runs from vc crossing a trip point to the reversal of the current in vc, so overdrive
sits in it. E is the charge that the old phase still delivers after the trip, which the new
phase must take back: the period equation needs only E, and the split into td and Q is for the
shares printed.

Start-up: the comparator wakes high at enable; the first trip comes t_first after it (vc from
0 V with the source and the first-charge boost, while the core and vh start), at a level DVF
below VH, so the first low phase is shorter by Ceff_f DVF / Isnk; then t_lo, t_hi as above.
I0 steps to its value at t_core, the time the core's current reaches 90 %. The supply current
is IDDK I0 + IDD0 from enable and IDDK I0 + IDD0 + QDD / T once the first trip has come, QDD
being the VDD charge of the two edges; IDD0 is held at zero or above. The model checks vdd
against 3.0 to 3.6 V at every edge and makes osc unknown outside it.

NF is read from the kit's npn13G2 model card; every other parameter is fitted. The Vbe law is a
curve fit in the law's form, not the kit's npn: Vsw is vh - vl, with the comparator's offsets
in it, and XIS and EA come out near -1 correlated, at about 3.9 and 0.99 eV against the kit's
2.30 and 1.056 eV (the bench prints both). Held at the kit's XIS, the law leaves 0.15 % of Vsw
(0.83 mV at -40 and 125 C, tt), half the model's 0.3 % budget for the period, against 0.006 %
free.

## The model bench

One command bench, `model` in signoff/tareperiod.toml, at each corner. It lists every analog
cell, so the extracted tp_core is simulated where the other cells are schematic, and runs at
-40, -12.5, 15, 42.5, 70, 97.5 and 125 C:

| Deck | What it holds | What it gives |
|---|---|---|
| benches/model_dc.sp | the sensor's cells with vc held by a source and the steering held | I0 and its 90 % time, the source and the sink at three levels of vc (a quadratic gives each one's mean over the swing), the boost, the supply current in each phase and powered down, vh and vl |
| benches/model_first.sp | the whole sensor from an unpowered state | the time of the first trip and vc's level there (only that edge is taken) |
| benches/model_ramps.sp | the cells with vc driven by a source, the comparator steering the mirror, no timing capacitor | the trip points (vc at sr/20 through each), then at the real ramp sr: Ceff of each phase from the charge between the trip points less the source's or the sink's mean current, and E, td and the edge's VDD charge at each edge, counted from vc at mid-swing (the supply dips as the comparator's first stage leaves saturation before the trip) to the new phase's level after it |

The fit is least squares on the seven temperatures: I0's law is linear in R0, R0 TC1, R0 TC2
and VOS; the Vsw law in ln IS0, XIS and EA; the rest are polynomials in d. The bench prints each
law's largest residual (fit_resid_*_pct). The parameters go to model.params in the run's
folder; Icarus runs the model (`model/tareperiod_model_tb.sv`) from 0 to 125 C in 1 C steps
for the trim, and at -40, 27 and 125 C with waveforms for the start-up.

The whole sensor then runs at -40, 0, 27, 110 and 125 C (benches/model_whole.sp: as the startup
bench, from an unpowered state, en_lv at 5 us). The start-up time of both, model and
transistors, is measured by the same code (tools/period.py, as the startup bench: the later of
I0 at 90 % and the end of the first period within 1 % of the steady one), the period as the
mean of the last four, and the supply current over those periods. The bench prints:

- model_err_pct: the largest |model period / transistor period - 1| at -40, 27 and 125 C, the
  row model_vs_transistors; model_err_mid_pct the same at 0 C and at the upper trim point,
  110 C, the project's row model_mid_temps (0.3 %);
- model_start_err_pct and model_idd_err_pct: the same for start-up time and supply current at
  -40, 27 and 125 C, the project's rows model_startup (10 %) and model_supply (5 %);
- idd_peak_*_ua and q_edge_*_pc: the transistors' peak supply current over the last periods
  and the largest VDD charge of one comparator edge over the level 60 ns after it;
- trim_err_c, untrim_err_c: the model's codes (64 periods, 32 MHz, rounded) read through the
  fixed third-order curve of tools/curve.py, trimmed at 27 and 110 C, and untrimmed against
  the nominal period at 27 C of tools/readout.py; the rows trimmed_error and untrimmed_spread;
- share_{main,delay,charge}_{cold,room,hot}_pct: each term's share of the period.

## The fixed third-order curve

tools/curve.py holds the derivation: the period equation with rhigh's tc1 and tc2 and the
npn13G2 VBIC law (IS, NF, XIS, EA of the kit's model card) at a PTAT bias of 1 uA at 27 C,
x = ln(T / T27), and theta as a cubic in x fitted over -40 to 125 C (it leaves 0.006 C). A
part reads u = (ln code - A) / B; the trim at 27 and 110 C sets A and B from two 64-period
codes.

## Results

Run: `make model-curve` on the sources of commit 769549c, 2026-12-25 (the model bench at tt,
slow and fast, three at a time on 8 cores beside other runs, about 20 minutes; then the model
from -40 to 125 C). tp_core is its extraction; the other cells are schematic. Figures in the model's
columns are the model's; the transistor columns are the same bench's whole-sensor runs.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| period at -40 C, transistors / model, us | 4.95061 / 4.94939 | 6.81604 / 6.81275 | 3.34943 / 3.34955 | |
| period at 27 C, transistors / model, us | 2.87387 / 2.87485 | 3.95485 / 3.95520 | 1.94998 / 1.95126 | |
| period at 125 C, transistors / model, us | 1.37364 / 1.37464 | 1.88972 / 1.89035 | 0.93625 / 0.93732 | |
| model_err_pct | 0.073 | 0.048 | 0.115 | <= 0.3 % |
| start-up at -40/27/125 C, transistors, us | 8.81 / 5.36 / 2.48 | 13.22 / 8.40 / 4.59 | 6.25 / 3.78 / 2.09 | |
| model_start_err_pct | 2.27 | 0.46 | 3.95 | <= 10 % (project) |
| supply current at -40/27/125 C, transistors, uA | 20.56 / 30.92 / 52.17 | 16.13 / 24.40 / 41.32 | 27.92 / 41.77 / 70.25 | |
| model_err_mid_pct (0 and 110 C) | 0.044 | 0.061 | 0.066 | <= 0.3 % (project) |
| model_idd_err_pct | 0.74 | 0.56 | 0.99 | <= 5 % (project) |
| trim_err_c (worst at 0 C) | 0.284 | 0.305 | 0.335 | <= 2 C |
| untrim_err_c | 0.43 | 42.6 | 52.0 | reported |
| shares at 27 C: main / delay / edge charge, % | 98.46 / 1.88 / -0.34 | 98.60 / 1.71 / -0.30 | 98.25 / 2.16 / -0.40 | |
| shares at 125 C: main / delay / edge charge, % | 97.38 / 3.15 / -0.53 | 97.67 / 2.83 / -0.50 | 96.99 / 3.60 / -0.58 | |
| 64-period code at -40 / 27 / 125 C | 10136 / 5888 / 2815 | 13953 / 8100 / 3871 | 6860 / 3996 / 1920 | |

The fits leave at most 0.012 % on I0, 0.025 % on the source and sink ratios, 0.006 % on Vsw and
0.016 % on Ceff; the delay and edge-charge fits leave 1.9 % and 4.8 % of terms that are 3.6 %
and 0.6 % of the period at most. The start-up terms fit worse (t_core to 9.7 %, the first
trip's shortfall to 26 % at tt), which the start-up row's 10 % absorbs. The model's supply
current reads within 1 % of the transistors' at every point; counted from the trip onward only,
the edges' charge had read it 2 to 2.7 % high (docs/failures.md). The Vbe law's curve fit gives
XIS 3.87 to 3.89 and EA 0.986 eV at the three corners, against the kit's 2.30 and 1.056 eV.

The untrimmed error is the spread of a part that is not trimmed: against the nominal period at
27 C, the slow and fast corners' R and Vbe put the reading 43 and 52 C off. The trim takes out
all but 0.34 C.

The delay term is 1.2 to 3.6 % of the period and the edge charge -0.3 to -0.6 %: left out, they
would put the model 1 to 3 % off the transistors, ten times the 0.3 % limit.

The transfer curve from -40 to 125 C in 1 C steps at each corner is in
build/model_curve/records/curve_CORNER.txt of that run (generated by tools/model_records.py,
not committed); the datasheet plots it.

## Spread over mismatch samples

Run: `make model-spread` on commit 76f2c75 (sources as f4f6e6c's), 2026-12-25: the model
bench at tt over mismatch samples 1 to 10 (fixed seeds), each fitted and compared on its own.
It predates the repair of the model's supply current (docs/failures.md), so its
model_idd_err_pct is the earlier model's; it has not been run again since.

| Figure | nominal | samples 1 to 10 | worst |
|---|---|---|---|
| model_err_pct | 0.073 | 0.066 to 0.121 | 0.121 (sample 9) |
| trim_err_c | 0.284 | 0.241 to 0.368 | 0.368 (sample 4) |
| untrim_err_c | 0.43 | 0.64 to 2.74 | 2.74 (sample 4) |
| model_idd_err_pct | 2.32 | 2.16 to 2.48 | 2.48 (sample 1) |
| model_start_err_pct | 2.27 | 0.80 to 35.5 | 35.5 (sample 7) |

The trim holds on every sample: 0.37 C at most against 2 C. Mismatch alone spreads an untrimmed
part by up to 2.7 C at tt. The model's start-up misses on sample 7 at 125 C: the transistors
take 3.77 us and the model 2.43 us, about one period (1.34 us) less, which points at the
transistors' run needing one more period before its period settles within 1 %; this was not
examined further, and the model does not carry that case (docs/failures.md). The other nine
samples stay within 5.8 %.
