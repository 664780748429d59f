# tareperiod

tareperiod is a time-mode junction temperature sensor, hard IP for a power-management chip in
IHP SG13G2 (sg13_hv MOS, npn13G2, rhigh, cap_cmim; VDD 3.0 to 3.6 V, -40 to 125 C). A PTAT
current I0 = (UT/R) ln 20 charges and discharges a 2 pF capacitor between VL = Vbe and
VH = 2 Vbe; a continuous-time comparator switches the threshold and reverses the current, so
the period T ~ 2 CT Vbe / I0 falls with temperature (-0.73 to -0.83 %/C). The conversion
control tp_ctrl counts a 32 MHz clock over 4 or 64 periods and gives the code for the chip's
thermal warning and shutdown. The regulator enables the sensor for one conversion and powers it
down again.

Every analog block is on transistors, drawn in xschem as its circuit (docs/schematics.md), and
the conversion control is SystemVerilog, routed through the kit's stock OpenROAD flow on its
1.2 V cells. tp_core, the
PTAT generator with its opamp, its 5:1 mirror and its resistor, is drawn in Magic
(docs/layout.md), passes signoff's DRC and LVS, and every bench simulates its extraction; the
other blocks are still schematic. A real-number SystemVerilog model (docs/model.md), fitted at
each corner to block sweeps, gives the transfer curve and the error after the two-point trim
and the fixed third-order curve. The datasheet is docs/datasheet.md. What is not met is listed
in `signoff/pending`, which CI prints.

## Block diagram

```
            VDD (3.0-3.6 V)                                           VDD_CORE (1.2 V)
 +-------------------------------------------------------------+  +---------------------+
 |  tp_core = tp_ptat + R + tp_opamp (drawn, extracted)        |  |  tp_ctrl (routed)   |
 |   Q1 20 x 1 | Q2 20 x 4 + R (rhigh)  5:1 cascoded mirror    |  |   clk 32 MHz, rst_n |
 |   opamp: na, nb -> og --Vbrk (loop break)--> pg, pc --------+--+-> start, len64      |
 |  tp_startup: senses zero current, pulls pg down (hysteresis)|  |   -> en_lv, code,   |
 |  tp_mirror: PTAT source/sink steered by up, CT 2 pF -> vc   |  |      done, busy,    |
 |  tp_thresh: one PTAT copy into 2 npn diodes -> vh, vl       |  |      err            |
 |  tp_comp:  vc vs (vh | vl) -> up, upb, gh, gl               |  |                     |
 |  tp_lvl:   en_lv -> EN, ENB;  up -> osc_lv ------------------+--+-> osc_lv            |
 +-------------------------------------------------------------+  +---------------------+
```

## Results

From `.ci/run` (which calls `make test`, and so `signoff run` on `signoff/tp_core.toml` and on
`signoff/tareperiod.toml`) on a clean clone of commit f28933c with an empty HOME, 2026-12-27, on
8 cores. tp_core ended SIGNOFF PASS and tareperiod SIGNOFF OPEN: its spec check passed all 28
items (the stretch rows gate nothing), and the only failing item was the listed-miss fault on
the pending list. CI took 78 min 10 s, over the 30 minutes it is meant to keep to: tareperiod's
spec check took 50 min 23 s and its faults 26 min 53 s. The longest single runs were the model
bench at slow and at fast, 14 min 14 s each, and the unchanged ramp_slow deck at tt, 12 min 56
s, against 7 min 9 s in the clean-clone run of commit aa67a64, so most of the growth is this
machine's speed; the startup deck's 1e15 ohm node shunts cost nothing (ngspice on that run's
deck at tt took 145 s with them and 146 s without, the two side by side). Against that run of
aa67a64, the figures moved where the sources changed: tp_core's wiring capacitance (the MNen
gate bar), the resolution estimate (the noise bench's transient op in finer steps, 0.0874 /
0.0814 C before at tt / slow), the loop's phase margin and unity-gain frequency at tt and fast,
and supply_shift, switch_break_before_make and model_mid_temps in their last digit. The loop's
figures moved most, from 79.5 / 75.1 deg at tt / fast, and tp_core as drawn in commit 024b63e,
with everything else as now, still gives 79.46 / 75.07 deg (signoff sim of the loop bench): the
bench's operating point is the end of a transient, and between the two extractions, whose node
voltages there agree to within 1.3 mV, its gain Tv at 10 Hz differs by 15 %. Corners: tt (3.3 V,
27 C), slow (ss, 3.0 V, -40 C, wcs), fast (ff, 3.6 V, 125 C, bcs). Mismatch rows use fixed seeds
and give the worst sample. Rows marked stretch gate nothing; rows marked project are the
project's own.

The column "Basis" says what was simulated. **extracted core**: tp_core's Magic extraction
(devices and wiring capacitance) with the other blocks' xschem netlists and their schematic
wire loads; signoff's table calls these "met on the schematic", because those blocks are not
drawn. **model**: the real-number model, fitted at that corner to block sweeps of the same
netlists (tp_core extracted); "model against extracted core" compares it with the same bench's
whole-sensor transistor runs. **RTL**: the conversion control's bench alone. **gates**: the
same bench on the routed netlist with the kit's cell models, zero delay. **routed layout**:
the flow's static timing at the kit's slow and fast Liberty corners and its router's DRC.

| Row | Figure | Limit | tt | slow | fast | Basis | Status |
|---|---|---|---|---|---|---|---|
| startup_time | startup.t_start_us | <= 20 us | 5.36 | 13.22 | 2.09 | extracted core | met |
| startup_time_mismatch_tt (project, 30 samples) | startup.t_start_us | <= 20 us | 5.88 (sample 25) | - | - | extracted core | met |
| startup_time_mismatch_slow (project, 20 samples at 3.0 V and 20 at 3.6 V) | startup.t_start_us | <= 20 us | - | 14.06 (3.0 V, sample 4); 12.94 (3.6 V, sample 4) | - | extracted core | met |
| startup_low_current (project, I0 30 % low, 3.6 V) | lowi0.t_start_us | <= 20 us | - | 16.84 (I0 0.369 uA) | - | extracted core | met |
| period_spread (project, printed) | startup.period_us, sigma/mean of 30 samples | - | 1.62 % | - | - | extracted core | printed |
| loop_phase_margin | loop.pm_deg | >= 55 deg | 78.2 | 83.0 | 73.3 | extracted core | met |
| loop_phase_margin_mismatch_tt (project, 30 samples) | loop.pm_deg | >= 55 deg | 78.2 (sample 22) | - | - | extracted core | met |
| loop_phase_margin_mismatch_corners (project, 10 samples each) | loop.pm_deg | >= 55 deg | - | 82.3 (sample 6) | 73.5 (sample 4) | extracted core | met |
| (loop UGF, printed) | loop.ugf_mhz | - | 0.77 | 0.52 | 0.90 | extracted core | - |
| loop_core_phase_margin (project, signoff/tp_core.toml) | loop_core.pm_deg | >= 55 deg | 78.6 | 82.2 | 70.9 | extracted core | met |
| (loop_core UGF, printed) | loop_core.ugf_mhz | - | 0.69 | 0.53 | 1.02 | extracted core | - |
| supply_current_on | supply.idd_on_ua | <= 60 uA, tt | 30.9 | - | - | extracted core | met |
| supply_current_off | supply.idd_off_ua | <= 1 uA, fast | - | - | 0.0074 | extracted core | met |
| supply_shift | psr.shift_c | <= 0.5 C | 0.044 | 0.023 | 0.081 | extracted core | met |
| conversion_typical | conv4.code_err_lsb | <= 1 LSB, tt | 0.13 (code 368) | - | - | extracted core | met |
| conversion_corners | conv4.code_err_lsb | <= 1 LSB | 0.13 | 0.50 | 0.16 | extracted core | met |
| logic_bench | logic.failures | 0 | 0 of 329 cases | - | - | RTL | met |
| logic_gates (project) | flow.gate_failures | 0 | 0 of 329 cases | - | - | gates | met |
| restart_time (project) | restart.t_restart_us | <= 20 us | 7.18 | 13.15 | 2.10 | extracted core | met |
| ramp_start_time (project, 1 us ramp) | ramp.t_ramp_us | <= 20 us | 6.58 | 16.44 | 1.99 | extracted core | met |
| slow_ramp_start_time (project, 1 ms ramp) | ramp_slow.t_ramp_us | <= 20 us | 6.04 | 15.83 | 2.25 (make slow-ramp-fast) | extracted core | met |
| vdd_first_enable (project) | ramp.en_vddfirst_v | <= 0.5 V | 0.14 | 0.16 | 0.45 | extracted core | met |
| vdd_first_current (project) | ramp.idd_vddfirst_ua | <= 1 uA | 0.0002 | 0.0008 | 0.0076 | extracted core | met |
| switch_break_before_make (project) | switches.gap_ns | >= 0 ns | 0.07 | 0.12 | 0.042 | extracted core | met |
| trimmed_error | model.trim_err_c | <= 2 C | 0.284 | 0.305 | 0.335 | model | met |
| model_vs_transistors | model.model_err_pct | <= 0.3 % | 0.073 | 0.048 | 0.115 | model against extracted core | met |
| model_startup (project) | model.model_start_err_pct | <= 10 % | 2.27 | 0.46 | 3.94 | model against extracted core | met |
| model_mid_temps (project, 0 and 110 C) | model.model_err_mid_pct | <= 0.3 % | 0.044 | 0.062 | 0.066 | model against extracted core | met |
| model_supply (project) | model.model_idd_err_pct | <= 5 % | 0.74 | 0.56 | 0.99 | model against extracted core | met |
| flow_setup_slack | flow.setup_slack_ns | >= 0 ns | 4.63 (worst of the flow's slow and fast, 5 % derate) | - | - | routed layout | met |
| flow_hold_slack | flow.hold_slack_ns | >= 0 ns | 0.105 (worst of slow and fast, 5 % derate) | - | - | routed layout | met |
| flow_violations | flow.violations | 0 | 0 | - | - | routed layout | met |
| resolution (stretch, estimate) | noise.res_c | <= 0.1 C | 0.089 | 0.083 | 0.125 | extracted core | missed at fast; three attempts recorded |
| startup_time_stretch (stretch) | startup.t_start_us | <= 5 us | 5.36 | 13.22 | 2.09 | extracted core | missed at tt and slow; three attempts recorded |
| untrimmed_spread (stretch, reported) | model.untrim_err_c | none | 0.43 | 42.6 | 52.0 | model | reported |

The same run: I0 0.999 / 0.528 / 2.260 uA and the period 2.874 / 6.816 / 0.936 us at tt /
slow / fast (startup bench). The period is about 4 to 6 % longer than on the schematic core,
because the drawn core's PTAT units are 1 um halves and the other blocks' copies are still
2 um units (docs/layout.md). signoff/tp_core.toml gives tp_core's own figures: DRC and LVS
pass, its area is 11,658 um2 and its wiring capacitance 464.8 fF, and loop_core (the core
alone with the rest of the sensor's load lumped on pg and pc) gives a phase margin of at least
70.9 deg over the three corners. The planted faults are caught: core_enable_swapped (EN and ENB
swapped on the core) turns startup_time from met to missed, and q2_unit_on_na (one Q2 unit
strapped to node A in the layout script) fails tp_core's LVS; ct_mos_gate (the timing
capacitor drawn as a MOS gate capacitor) takes model_vs_transistors to 0.530 / 0.475 /
0.519 %; ctrl_count_short (the edge count stopping one edge early) gives 71 failures of 329
cases in logic_bench. The fault no_startup
(tp_startup removed) is a listed miss: tp_opamp's start-up clamp starts the core without the
injector.

The 1 ms supply ramp at fast runs outside CI by `make slow-ramp-fast`, the crossing corners,
the skewed sf and fs among them, by `make crossings` (docs/crossings.md), and the resolution
estimate's transient check by `make noise-transient` (docs/resolution.md). Design targets tighter than the
rows, such as sigma(I0)/I0 of 1.29 % at tt against 2 %, are in docs/targets.md, and the review
record is doc/design_review.rst.

## Tools this project needs

`signoff` is the project's sign-off tool and must be on PATH: `signoff run
signoff/tareperiod.toml` judges every row and check. Only a last line of **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list. Besides it:
ngspice (with d_cosim and Icarus' libvvp), xschem, Magic, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts at `$FLOW_HOME`, Python 3 with pytest, numpy, matplotlib and KLayout's
Python module (klayout), and the IHP SG13G2 kit under `$PDK_ROOT`.

## Use

On a fresh machine, two commands:

    make run     # one 4-period conversion at 27 C on transistors: code, period, untrimmed temperature
    make test    # what CI runs (.ci/run installs what it needs, then calls it)

`make test` makes the xschem netlists, draws tp_core and takes its extraction (`make layout`),
builds tp_ctrl for d_cosim, runs the known-answer tests (pytest), prints the layout's rule
margins and stops on a negative one, runs `signoff run signoff/tp_core.toml` (tp_core's DRC,
LVS, extraction, its loop_core row and its layout fault) and `signoff run
signoff/tareperiod.toml` (every bench at every corner, the model bench, the flow bench and the
planted faults), and prints `signoff/pending`. `make run` reads its code through the fixed
curve against the nominal period, with no trim, and says so.

Outside CI: `make flow` (tp_ctrl through the flow, its slack and the bench on its netlist),
`make model-curve` and `make model-spread` (the model's transfer curve at each corner, and the
trim over mismatch samples; docs/model.md), `make datasheet` (the datasheet's plots and table
from named runs), `make crossings` (docs/crossings.md), `make slow-ramp-fast` and `make
noise-transient` (docs/resolution.md).

## Layout of the repository

- `xschem/`: the leaf cells (`tp_ptat`, `tp_opamp`, `tp_mirror`, `tp_thresh`, `tp_comp`,
  `tp_startup`, `tp_lvl`), each drawn in xschem as its circuit with the reason for every size
  beside its device; the `.sch` and `.sym` files are the sources, and `make netlists` writes
  their netlists (docs/schematics.md).
- `netlist/`: `tp_core.spice` (with R) and `tareperiod.spice`, hand-written above the leaves.
- `layout/`: tp_core in Magic Tcl, `tp_core.tcl` placing the npn array with R
  (`tp_core_q.tcl`), the mirror (`tp_core_mir.tcl`) and the opamp (`tp_core_op.tcl`);
  `npn_nx4.py` writes the kit's npn13G2 PCell at Nx 4 and `fix_res.py` adds the layers that
  Magic leaves out of rhigh.
- `rtl/tp_ctrl.sv`, `tb/`: the conversion control, its bench (also run on the routed netlist
  by `tools/gate_bench.sh`) and its d_cosim wrapper.
- `flow/`: tp_ctrl's OpenROAD-flow-scripts configuration, SDC, the post-tree repair, the
  routed layout's timing at slow and fast (`sta.tcl`) and `run.sh`; `tools/flow_bench.py` is
  the flow bench. The flow's own `make lvs` fails as installed and is left out.
- `model/`: the real-number SystemVerilog model, its Icarus harness and an example parameter
  file; `tools/model_bench.py` is the model bench (block sweeps, fit, model against
  transistors), `tools/curve.py` the fixed third-order curve and the trim.
- `benches/`: plain ngspice decks, each a `[[bench]]` of `signoff/tareperiod.toml`, or of
  `crossings/crossings.toml` (headroom) or `make noise-transient` (noise_tran).
- `crossings/`: the crossing corners.
- `tools/`: `period.py` (period measurement and the posts of the oscillating benches),
  `noise_est.py` (the noise bench's estimate) and `noise_tran.py` (its transient check),
  `readout.py` (`make run`), `pex_params.py` (tp_core's extraction for the benches),
  `rulemargins.py` (LU.b and the wide-line metal spacing measured on the GDS, the space
  between two wide lines among them, which the kit's deck does not flag),
  `layout_png.py`, `model_records.py` (the model's long records), `curve.py` (the fixed curve,
  the trim and its gains), `crossings_table.py` (docs/crossings.md's tables), and
  `datasheet_plots.py`, `datasheet_table.py` and `datasheet_supply.py` (the datasheet's plots
  and generated tables).
- `tests/`: known-answer tests, their waveform cases in `tests/cases/` with their generator,
  and the planted faults in `tests/faults/`.
- `signoff/`: `tareperiod.toml` (every row), `tp_core.toml` (the drawn core), the locked
  limits and `pending`.
- `doc/design_review.rst`: the review record. `docs/`: the datasheet with its plots, design
  failures, design targets, the model note, the crossings, the drawn schematics, the
  resolution estimate and its transient check, the layout note with its picture, and
  `attempts/`, the recorded attempts at rows still missed.
