# tareperiod

tareperiod is a time-mode junction temperature sensor, hard IP for a power-management chip in
IHP SG13G2 (sg13_hv MOS, npn13G2, rhigh, cap_cmim; VDD 3.0 to 3.6 V, -40 to 125 C). A PTAT
current I0 = (UT/R) ln 20 charges and discharges a 2 pF capacitor between VL = Vbe and
VH = 2 Vbe; a continuous-time comparator switches the threshold and reverses the current, so
the period T ~ 2 CT Vbe / I0 falls with temperature (-0.73 to -0.82 %/C). The conversion
control tp_ctrl counts a 32 MHz clock over 4 or 64 periods and gives the code for the chip's
thermal warning and shutdown; the regulator enables the sensor for one conversion and powers it
down again.

This is the first cut (issue 2): every analog block on transistors, drawn as xschem leaf cells,
the conversion control in SystemVerilog, one 4-period conversion simulated on transistors and
counted by the logic, and a bench for every transistor row. Nothing is laid out yet, so every
figure is **schematic**. What is not built or not met is listed in `signoff/pending`, which CI
prints.

## Block diagram

```
            VDD (3.0-3.6 V)                                           VDD_CORE (1.2 V)
 +-------------------------------------------------------------+  +---------------------+
 |  tp_core = tp_ptat + tp_opamp                                |  |  tp_ctrl (RTL)      |
 |   Q1 x1 | Q2 4x1 + R (rhigh)   5:1 cascoded PMOS mirror      |  |   clk 32 MHz, rst_n |
 |   opamp: na, nb -> og --Vbrk (loop break)--> pg, pc --------+--+-> start, len64      |
 |  tp_startup: senses zero current, pulls pg down             |  |   -> en_lv, code,   |
 |  tp_mirror: PTAT source/sink steered by up, CT 2 pF -> vc   |  |      done, busy,    |
 |  tp_thresh: one PTAT copy into 2 npn diodes -> vh, vl       |  |      err            |
 |  tp_comp:  vc vs (vh | vl) -> up, upb                       |  |                     |
 |  tp_lvl:   en_lv -> EN, ENB;  up -> osc_lv ------------------+--+-> osc_lv            |
 +-------------------------------------------------------------+  +---------------------+
```

## Results

From `signoff run signoff/tareperiod.toml` in `.ci/run` on a clean clone of commit 80f4b21,
2026-12-24, which ended SIGNOFF OPEN (only rows on the pending list failed). Every figure is
**schematic**: the leaf cells' xschem netlists with schematic wire loads, no layout. Corners:
tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs), fast (ff, 3.6 V, 125 C, bcs). Rows marked
stretch gate nothing; rows marked project are the project's own.

| Row | Figure | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| startup_time | startup.t_start_us | <= 20 us | 8.34 | 17.81 | 3.73 | met |
| loop_phase_margin | loop.pm_deg | >= 55 deg | 60.8 | 62.2 | 60.9 | met |
| (loop UGF, printed) | loop.ugf_mhz | - | 1.37 | 1.16 | 1.55 | - |
| supply_current_on | supply.idd_on_ua | <= 60 uA, tt | 27.5 | - | - | met |
| supply_current_off | supply.idd_off_ua | <= 1 uA, fast | - | - | 0.0051 | met |
| supply_shift | psr.shift_c | <= 0.5 C | 0.039 | 0.016 | 0.045 | met |
| trimmed_error | model.trim_err_c | <= 2 C | - | - | - | pending: the model is not built |
| model_vs_transistors | model.model_err_pct | <= 0.3 % | - | - | - | pending: the model is not built |
| resolution (stretch, estimate) | noise.res_c | <= 0.1 C | 0.255 | 0.238 | 0.286 | missed |
| (its parts: noise, quantisation) | noise.noise_c, quant_c | - | 0.253, 0.029 | 0.238, 0.012 | 0.270, 0.093 | - |
| startup_time_stretch (stretch) | startup.t_start_us | <= 5 us | 8.34 | 17.81 | 3.73 | missed |
| untrimmed_spread (reported) | model.untrim_err_c | none | - | - | - | the model is not built |
| restart_time (project) | restart.t_restart_us | <= 20 us | 8.31 | 17.80 | 3.73 | met |
| conversion_code (project) | conv4.code_err_lsb | <= 1 LSB, tt | 0.37 (code 352) | - | - | met |
| logic_failures (project) | logic.failures | 0, tt | 0 of 40 cases | - | - | met |

The same run: I0 1.002 / 0.529 / 2.265 uA and the period 2.753 / 6.412 / 0.909 us at tt / slow
/ fast (startup bench); the planted fault that removes the start-up injector turns
startup_time from met to missed (a 65 us lower bound), as it must.

## Tools this project needs

`signoff` is the project's sign-off tool and must be on PATH: `signoff run
signoff/tareperiod.toml` judges every row and check. Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list. Besides it:
ngspice (with d_cosim and Icarus' libvvp), xschem, Icarus Verilog, Python 3 with pytest, and
the IHP SG13G2 kit under `$PDK_ROOT`.

## Use

On a fresh machine, two commands:

    make run     # one 4-period conversion at 27 C on transistors: code, period, temperature
    make test    # what CI runs (.ci/run installs what it needs, then calls it)

`make test` makes the xschem netlists, builds tp_ctrl for d_cosim, runs the known-answer tests
(pytest), runs `signoff run signoff/tareperiod.toml` and prints `signoff/pending`. `make run`
prints an untrimmed first-cut temperature; the curve and trim come with the model.

## Layout of the repository

- `xschem/`: the leaf cells (`tp_ptat`, `tp_opamp`, `tp_mirror`, `tp_thresh`, `tp_comp`,
  `tp_startup`, `tp_lvl`). Each `.sch`/`.sym` pair is generated by `tools/schgen.py` from its
  device table in `xschem/src/`, which holds every device's nets, size and the reason for that
  size; edit the table, then `make schematics` (a test checks the committed pair).
- `netlist/`: `tp_core.spice` and `tareperiod.spice`, hand-written above the leaves.
- `rtl/tp_ctrl.sv`, `tb/`: the conversion control, its bench and its d_cosim wrapper.
- `benches/`: plain ngspice decks, each a `[[bench]]` of `signoff/tareperiod.toml`.
- `tools/`: `period.py` (period measurement and the posts of the oscillating benches),
  `noise_est.py` (the noise bench's estimate), `readout.py` (`make run`), `schgen.py`.
- `tests/`: known-answer tests, their data and its generator, and the planted fault.
- `docs/`: the design failures and the review table; `doc/`: the second review's cases.
