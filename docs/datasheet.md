# tareperiod datasheet

tareperiod is a time-mode junction temperature sensor for a power-management chip in IHP
SG13G2: an analog macro on the 3.3 V supply and its conversion control, tp_ctrl, on the kit's
1.2 V standard cells. A PTAT current I0 = UT ln 20 / R charges and discharges a 2 pF MIM
capacitor between VL = Vbe and VH = 2 Vbe; the period falls with temperature by about
-0.77 %/C, and tp_ctrl counts a 32 MHz clock over 4 or 64 periods. The code is read through a
fixed third-order curve after a two-point trim at 27 and 110 C.

Every figure below names the run that made it. "Extracted" means the PTAT core tp_core was
simulated from its drawn layout's extraction and the other analog blocks as schematics with
estimated wire loads; "model" means the real-number model fitted at that corner; "RTL" and
"gates" mean the conversion control's bench on the SystemVerilog and on the routed netlist.

The runs, each named below by the first words of its line:

- **The CI run**: `.ci/run` on a clean clone of commit f28933c with an empty HOME, 2026-12-27,
  on 8 cores: the electrical table, the supply and CT tables, the resolution, the layout's
  figures.
- **The CI run of commit 3b702a3**: `.ci/run` on a clean clone of that commit with an empty
  HOME, 2026-12-25: the conversion plot, whose caption calls it the CI run. Its conversion at tt
  gave the same code, 368, and period, 2.874 us, as the CI run above.
- **The model-curve run**: `make model-curve` on the sources of commit 769549c, 2026-12-25:
  the model bench at tt, slow and fast, then the model from -40 to 125 C in 1 C steps; the
  transfer curve, the codes, the trimmed error, the copies' drift and the conversion timing.
- **The crossings run**: `make crossings` on the sources of commit 25d3704 (docs/crossings.md).

## Design

```
            VDD (3.0-3.6 V)                                           VDD_CORE (1.2 V)
 +-------------------------------------------------------------+  +---------------------+
 |  tp_core = tp_ptat + R + tp_opamp (drawn, extracted)        |  |  tp_ctrl            |
 |   Q1 20 x 1 | Q2 20 x 4 + R (rhigh)  5:1 cascoded mirror    |  |   clk 32 MHz, rst_n |
 |   opamp: na, nb -> og ---------------------> pg, pc --------+--+-> start, len64      |
 |  tp_startup: senses zero current, pulls pg down (hysteresis)|  |   -> en_lv, code,   |
 |  tp_mirror: PTAT source/sink steered by up, CT 2 pF -> vc   |  |      done, busy,    |
 |  tp_thresh: one PTAT copy into 2 npn diodes -> vh, vl       |  |      err            |
 |  tp_comp:  vc vs (vh | vl) -> up, upb                       |  |                     |
 |  tp_lvl:   en_lv -> EN, ENB;  up -> osc_lv ------------------+--+-> osc_lv            |
 +-------------------------------------------------------------+  +---------------------+
```

The core's opamp forces nodes A and B to one voltage; one npn13G2 unit at A against four at B
behind R, fed 5:1 by a cascoded PMOS mirror, gives I0 = UT ln 20 / R. Each consumer takes its
own cascoded PTAT copy from pg and pc. The source and the sink are steered between vc and
dump nodes held near 2 Vbe; a comparator with no hysteresis of its own compares vc with vh
while charging and with vl while discharging, through two NMOS switches with a break-before-
make interlock. A boost of about 3 I0 speeds the first charge from 0 V. The start-up circuit
senses zero current in the core and pulls pg down until the core runs; the opamp's clamp
starts it too. Powered down (en_lv low), every branch is open and vc is clamped to 0 V.

## Pins

The analog macro (netlist/tareperiod.spice, subcircuit tareperiod):

| Pin | Dir | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground, also the substrate |
| VDD_CORE | supply | 1.08 to 1.32 V | the level shifters' low side; may come up after VDD (EN stays low) |
| en_lv | in | VDD_CORE | enable, from tp_ctrl; low is power-down |
| osc_lv | out | VDD_CORE | the oscillator, high while charging; low while powered down |

The parameters brk_v and brk_i of the subcircuit are the loop bench's injection sources and
are 0 in use.

The conversion control (rtl/tp_ctrl.sv, module tp_ctrl) on VDD_CORE:

| Port | Dir | Function |
|---|---|---|
| clk | in | 32 MHz clock |
| rst_n | in | asynchronous reset, active low; released synchronously inside |
| start | in | level: a conversion starts on a clock where start is high and busy is low |
| len64 | in | 1: 64 periods, 0: 4 periods; sampled with start |
| osc_lv | in | the macro's oscillator, asynchronous to clk (two-flop synchroniser) |
| en_lv | out | the macro's enable |
| code[15:0] | out | clocks counted over N periods |
| done | out | one-clock pulse at the end of every conversion, good or failed |
| busy | out | high from the accepted start to the end of the off time after done |
| err | out | the last conversion failed; cleared by the next start |

Port contract of code:

- After reset, code is 16'hFFFF (it reads coldest and is never a conversion's result) and err
  is 0 until the first done.
- A conversion's code is valid from its done pulse and held until the next done.
- On any failure (no oscillator edge within the arm time-out, a period outside 13 to 420
  clocks, half-periods unequal by more than 25 %, a period more than 25 % from the first one
  counted), the conversion ends with err = 1 and code = 0, which reads hottest, so a shutdown
  that ignores err still trips.
- en_lv is held low for at least 32 clocks (1 us) after every conversion, failure and reset
  before the next enable; start while busy is ignored; rst_n drops en_lv at once.
- A conversion: en_lv rises, 640 clocks (20 us) of settling, ARM waits for a rising edge of
  osc_lv (the edge detector is primed, so an osc_lv already high is no edge), COUNT counts
  clocks over N further rising edges, then done, code latched and en_lv low.

## Electrical characteristics

Every row of the specification and the project's own rows, with its limit, its figure at each
corner and, where mismatch samples were run, their spread (fixed seeds; every sample must hold
the row's limit). Figures are the worst over the row's conditions at that corner, in the
limit's unit. "extracted core": tp_core from its layout's extraction, the other blocks as
schematics with estimated wire loads; "model": the real-number model fitted at that corner to
block sweeps of the same netlists; "RTL" and "gates": tp_ctrl's bench on the SystemVerilog and
on the routed netlist (zero delay); "routed layout": the flow's timing and routing DRC, one
figure, the worst of its slow and fast corners, shown under tt. Corners: tt (3.3 V, 27 C), slow
(ss, 3.0 V, -40 C, wcs), fast (ff, 3.6 V, 125 C, bcs). Stretch rows gate nothing.

<!-- generated by tools/datasheet_table.py (make datasheet); edit the generator, not the table -->
Run: the CI run, .ci/run on a clean clone of commit f28933c with an empty HOME, 2026-12-27.

| Row | Limit | tt | slow | fast | Mismatch spread | Basis |
|---|---|---|---|---|---|---|
| startup_time | <= 20 us | 5.36 | 13.2 | 2.09 | tt: 4.73 to 5.88, sigma 0.329 (30 samples); slow vdd=3.0: 12.9 to 14.1, sigma 0.312 (20 samples); slow vdd=3.6: 11.7 to 12.9, sigma 0.354 (20 samples); period sigma/mean 1.62 % (tt, 30 samples) | extracted core |
| loop_phase_margin | >= 55 deg | 78.2 | 83.0 | 73.3 | tt: 78.2 to 80.1, sigma 0.488 (30 samples); slow: 82.3 to 83.9, sigma 0.400 (10 samples); fast: 73.5 to 75.3, sigma 0.630 (10 samples) | extracted core |
| supply_current_on | <= 60 uA | 30.9 | - | - | no mismatch run | extracted core |
| supply_current_off | <= 1 uA | - | - | 0.0074 | no mismatch run | extracted core |
| supply_shift | <= 0.5 C | 0.0439 | 0.0226 | 0.0812 | no mismatch run | extracted core |
| trimmed_error | <= 2 C | 0.284 | 0.305 | 0.335 | no mismatch run | model |
| model_vs_transistors | <= 0.3 % | 0.0726 | 0.0483 | 0.115 | no mismatch run | model |
| conversion_typical | <= 1 LSB | 0.133 | - | - | no mismatch run | extracted core |
| conversion_corners | <= 1 LSB | 0.133 | 0.496 | 0.159 | no mismatch run | extracted core |
| logic_bench | <= 0 | 0 | - | - | no mismatch run | RTL |
| flow_setup_slack | >= 0 ns | 4.63 | - | - | no mismatch run | routed layout |
| flow_hold_slack | >= 0 ns | 0.105 | - | - | no mismatch run | routed layout |
| flow_violations | <= 0 | 0 | - | - | no mismatch run | routed layout |
| resolution (stretch) | <= 0.1 C | 0.0887 | 0.0829 | 0.125 | no mismatch run | extracted core |
| startup_time_stretch (stretch) | <= 5 us | 5.36 | 13.2 | 2.09 | no mismatch run | extracted core |
| untrimmed_spread (stretch) | reported | 0.427 | 42.6 | 52.0 | no mismatch run | model |
| restart_time (project) | <= 20 us | 7.18 (part=1); 7.18 (part=2) | 13.2 (part=1); 13.2 (part=2) | 2.10 (part=1); 2.10 (part=2) | no mismatch run | extracted core |
| ramp_start_time (project) | <= 20 us | 6.58 | 16.4 | 1.99 | no mismatch run | extracted core |
| slow_ramp_start_time (project) | <= 20 us | 6.04 | 15.8 | - | no mismatch run | extracted core |
| vdd_first_enable (project) | <= 0.5 V | 0.139 | 0.158 | 0.445 | no mismatch run | extracted core |
| vdd_first_current (project) | <= 1 uA | 0.0002 | 0.0008 | 0.0076 | no mismatch run | extracted core |
| startup_low_current (project) | <= 20 us | - | 16.8 (vdd=3.6) | - | no mismatch run | extracted core |
| switch_break_before_make (project) | >= 0 ns | 0.0700 | 0.120 | 0.0420 | no mismatch run | extracted core |
| model_startup (project) | <= 10 % | 2.27 | 0.461 | 3.94 | no mismatch run | model |
| model_mid_temps (project) | <= 0.3 % | 0.0436 | 0.0616 | 0.0656 | no mismatch run | model |
| model_supply (project) | <= 5 % | 0.738 | 0.555 | 0.987 | no mismatch run | model |
| logic_gates (project) | <= 0 | 0 | - | - | no mismatch run | gates |
| loop_core_phase_margin (project) | >= 55 deg | 78.6 | 82.2 | 70.9 | no mismatch run | extracted core |
<!-- end of the generated table -->

Other figures of the same run: I0 0.999 / 0.528 / 2.260 uA and the period 2.874 / 6.816 /
0.936 us at tt / slow / fast (startup bench); the loop's unity-gain frequency 0.77 / 0.52 /
0.90 MHz. slow_ramp_start_time at fast (a 1 ms supply ramp) runs outside CI, `make
slow-ramp-fast`: 2.25 us on the sources of commit 16c58b1 (docs/crossings.md).

## Supply current and decoupling

The supply current follows I0, which is PTAT over the rhigh's temperature coefficient, so it
more than doubles from -40 to 125 C. The table gives it for the whole sensor on transistors
(tp_core extracted), enabled and oscillating, as a mean over whole periods, at the five
temperatures of the model bench at each corner; the model's own supply current is within 1 %
of it (row model_supply). At each trip the comparator's output stages and the steering gates
switch, and VDD delivers a short pulse: the last two columns give the highest peak and the
largest charge of one edge over the level after it, with the temperature where each falls.

<!-- generated by tools/datasheet_supply.py (make datasheet); edit the generator, not the table -->
Run: the CI run, .ci/run on a clean clone of commit f28933c with an empty HOME, 2026-12-27.

| Corner | IDD at -40 C, uA | IDD at 0 C, uA | IDD at 27 C, uA | IDD at 110 C, uA | IDD at 125 C, uA | Peak, uA | Charge of one edge, pC |
|---|---|---|---|---|---|---|---|
| tt | 20.6 | 26.4 | 30.9 | 48.3 | 52.2 | 1081 at -40 C | 1.54 at -40 C |
| slow | 16.1 | 20.8 | 24.4 | 38.3 | 41.3 | 664 at -40 C | 1.06 at -40 C |
| fast | 27.9 | 35.7 | 41.8 | 65.1 | 70.2 | 1651 at -40 C | 2.04 at -40 C |
<!-- end of the generated supply table -->

**Decoupling.** The edge's charge comes after the trip that causes it, so the sensor's own
reading does not see the droop; its neighbours on VDD do. Give VDD at least 200 pF to VSS
beside the macro, which holds the droop of the largest edge (2.0 pC) to 10 mV; the macro has no
decoupling of its own on VDD. Between edges the current is steady, and the supply's effect on
the reading is the supply_shift row.

## Transfer curve and trim

![transfer curve](datasheet_transfer.png)

The code at 64 periods is N T fclk, rounded: with the model of each corner (the model-curve
run, tp_core extracted):

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 10136 | 5888 | 2815 |
| slow | 13953 | 8100 | 3871 |
| fast | 6860 | 3996 | 1920 |

A 4-period code is a sixteenth of the 64-period code; one LSB at 4 periods is 0.35 C at tt,
27 C (0.023 C at 64 periods).

**Trim.** With the part at a known junction temperature, take one 64-period code at 27 C
(code27) and one at 110 C (code110). Store

    A = ln code27
    B = (ln code110 - ln code27) / x110,   x110 = -0.62494

x110 is the fixed curve's ln(T(110 C) / T(27 C)) for the nominal law, a constant of the curve.
The points may be taken in either order; two equal codes, or code110 above code27, are a
failed trim.

**Trim at other temperatures.** Any two known temperatures theta_a and theta_b serve, through
the same curve: with x(theta) = ln(T(theta) / T(27 C)) of the nominal law,

    B = (ln code_a - ln code_b) / (x(theta_a) - x(theta_b)),   A = ln code_a - B x(theta_a)

`python3 tools/curve.py trim THETA_A CODE_A THETA_B CODE_B` prints x at both points, A and B
(x(0 C) = 0.21005, x(85 C) = -0.43858, x(100 C) = -0.55048, x(125 C) = -0.73656). The further
apart the points, the smaller the gain of their errors below.

**Reading.** From a 64-period code (a 4-period code: use 16 code):

    u     = (ln code - A) / B
    theta = c0 + c1 u + c2 u^2 + c3 u^3
    c0 = 26.9985074, c1 = -130.03444, c2 = 6.49718961, c3 = 3.27349808   (theta in C)

`python3 tools/curve.py coeffs` prints the coefficients; `tools/curve.py` holds the trim and
the reading as the functions trim() and reading(). Untrimmed (A = ln of the nominal code at
27 C, B = 1), a part reads the nominal curve; `make run` prints that reading and says it is
untrimmed.

![error after trim](datasheet_trim_error.png)

Error after the trim, the model of each corner from -40 to 125 C in 1 C steps (the same run):

| Corner | Worst over 0 to 125 C | Where | Limit | Untrimmed, worst over 0 to 125 C |
|---|---|---|---|---|
| tt | 0.284 C | 0 C | 2 C | 0.43 C |
| slow | 0.305 C | 0 C | 2 C | 42.6 C |
| fast | 0.335 C | 0 C | 2 C | 52.0 C |

Below 27 C the error grows outward from the trimmed range, to about -1 C at -40 C. The
untrimmed column reads each corner against the nominal (tt) period at 27 C: the process spread
of R, CT and Vbe puts an untrimmed part 40 to 50 C off, so every part is trimmed. CT's part of
it: the period is proportional to CT, so a corner's CT reads ln(CT / CT_tt) over the period's
slope per C (the noise bench's CT and slope at each corner):

<!-- generated by tools/datasheet_supply.py (make datasheet): CT's share; edit the generator -->
Run: the CI run, .ci/run on a clean clone of commit f28933c with an empty HOME, 2026-12-27.

| Corner | CT, pF | CT's part of the untrimmed reading, C | Untrimmed spread, C |
|---|---|---|---|
| tt | 2.0042 | 0 | 0.43 |
| slow | 2.2035 | -11.0 | 42.62 |
| fast | 1.8051 | +13.8 | 52.00 |
<!-- end of the generated CT table -->

### Error terms of the trimmed reading

The trimmed error above is the model's at each corner with the part's own codes; a trimmed
part adds the errors of its trim and of its clock. Each term below is a 3 sigma figure or a
bound, in C of the reading at 0 and 125 C, the ends of the trimmed range.

| Term | Size | At 0 C | At 125 C | Source |
|---|---|---|---|---|
| the model's trimmed error, delay and edge charge in it | at most 0.34 C (fast) | -0.28 (tt) to -0.34 C (fast) | -0.16 (tt) to -0.20 C (fast) | the model-curve run |
| the copies' drift against I0, inside the line above | | -0.21 (tt) to -0.23 C (fast) | -0.10 to -0.11 C | the same |
| reference temperature at the 27 C point, error e27 | per C of e27 | -1.30 e27 | +0.18 e27 | `tools/curve.py gains 0 125` |
| reference temperature at the 110 C point, error e110 | per C of e110 | +0.32 e110 | -1.18 e110 | the same |
| code noise at both trim points, one 64-period code each | 0.089 C at tt (res_c) | 0.12 C | 0.11 C | the CI run's noise bench at tt, times 1.34 and 1.19 (`tools/curve.py gains 0 125`) |
| the clock between trim and use, per 0.1 % | 0.13 C | 0.13 C | 0.13 C | code proportional to fclk |

The copies' drift is the source's and sink's ratio to I0, 0.945 at -40 C, 0.961 at 27 C and
0.975 at 125 C at tt (the fitted model): the PTAT copies outside tp_core are 2 um schematic
units while the core's are drawn as 1 um halves. The model-curve run prints the reading with
the ratio held at its 27 C value beside the fitted one; the difference is the term (-0.68 C
at -40 C at tt). It goes once every copy is drawn as the core's unit. The code noise at the
trim points averages down as the square root of the codes taken at each point: four codes at
each halve it.

**Trim points.** A reference error at 110 C reaches the 125 C reading with a gain of 1.18, and
one at 27 C reaches 0 C with 1.30 and -40 C with 1.72: the trim extrapolates beyond its points.
Trimming at 0 and 125 C instead puts both gains at 1 at the range's ends (`tools/curve.py gains
-40 0 125 --ta 0 --tb 125`), at the cost of two hot and cold reference points.

### The clock

The code is N T fclk: a relative error of the clock reads as the same relative error of the
period, and the period moves -0.79 %/C at 27 C (tt) and -0.76 %/C at 125 C (fast; the CI
run's noise bench), so 1 % of clock between trim and use reads about 1.3 C. The trim takes out
the clock's absolute frequency as it takes out CT; what the reading needs is the same clock at trim and in use, within 0.1 % for
0.13 C. A crystal-derived 32 MHz holds that; an on-chip RC oscillator of 1 % over temperature
does not, unless it is itself trimmed against the same reference.

## Conversion timing

A conversion runs: start taken (busy rises) -> en_lv high -> SETTLE, 640 clocks (20 us), in
which the macro starts (start-up within 20 us is a row of the table) -> ARM, until the first
rising edge of osc_lv after the two-flop synchroniser, at most one period (a time-out of 420
clocks ends it with err) -> COUNT, N further rising edges, every period checked -> done for one
clock, code latched, en_lv low -> OFF, en_lv held low for 32 clocks (1 us) -> busy falls.
osc_lv reaches the counter 2 to 3 clocks late at both ends of the count, so the delay cancels.

![one conversion](datasheet_timing.png)

Time from the accepted start to done, and the count, for the transistor periods of the model
bench at each corner (the model-curve run, tp_core extracted).
Settle is fixed; arm is up to one period (the larger figure takes the whole period); the
count is N T; add 1 us of off time before the next enable.

| Corner, temperature | Period | 4 periods: count, us | 4 periods: start to done, us | 64 periods: count, us | 64 periods: start to done, us |
|---|---|---|---|---|---|
| tt, -40 C | 4.951 us | 19.8 | 40 to 45 | 316.8 | 337 to 342 |
| tt, 27 C | 2.874 us | 11.5 | 32 to 35 | 183.9 | 204 to 207 |
| tt, 125 C | 1.374 us | 5.5 | 26 to 27 | 87.9 | 108 to 109 |
| slow, -40 C | 6.816 us | 27.3 | 47 to 54 | 436.2 | 456 to 463 |
| slow, 27 C | 3.955 us | 15.8 | 36 to 40 | 253.1 | 273 to 277 |
| slow, 125 C | 1.890 us | 7.6 | 28 to 30 | 120.9 | 141 to 143 |
| fast, -40 C | 3.349 us | 13.4 | 33 to 37 | 214.4 | 234 to 238 |
| fast, 27 C | 1.950 us | 7.8 | 28 to 30 | 124.8 | 145 to 147 |
| fast, 125 C | 0.936 us | 3.7 | 24 to 25 | 59.9 | 80 to 81 |

The longest conversion is 64 periods at slow and -40 C, 463 us; the 16-bit code then reads
13953, well inside its range. Powered down between conversions, the macro draws only leakage
(the power-down row of the table); a duty cycle of one 4-period conversion a millisecond at
tt and 27 C draws about 31 uA x 35 / 1000 = 1.1 uA on average.

## The fixed third-order curve

The curve is fixed: the same four coefficients for every part, derived from the period
equation and the kit's model cards alone, never fitted to a simulation or to a part. The
derivation lives in `tools/curve.py`, whose opening comment reads:

> The core charges and discharges CT between VL = Vbe and VH = 2 Vbe with I0 = UT ln 20 / R, so
>
>     T = 2 CT Vbe R / (UT ln 20),   UT = k theta / q   (theta in K).
>
> R is rhigh, R = R27 r, r = 1 + tc1 d + tc2 d^2, d = theta - 27 C. Vbe is the npn13G2's at
> the PTAT bias I = I27 (theta / theta27) / r, by the VBIC law
>
>     Vbe = NF UT ln(I / IS(theta)),  IS(theta) = IS (theta/THN)^(XIS/NF) exp(-EA (1 - theta/THN) / (NF UT)),
>
> which, with THN = theta27, is
>
>     Vbe = NF UT [ln(I27 / IS) + (1 - XIS/NF) ln(theta/THN) - ln r] + EA (1 - theta/THN).
>
> CT and R27 are constants, so ln T = ln Vbe + ln r - ln theta + const, and term by term
>
>     d ln T / d theta = (dVbe/d theta) / Vbe  +  (tc1 + 2 tc2 d) / r  -  1 / theta
>     dVbe/d theta at 27 C = (Vbe27 - EA) / theta27 + (NF - XIS) k/q - NF UT27 tc1.
>
> At 27 C, with Vbe27 = 0.6621 V at 1 uA and dVbe/d theta = -1.362 mV/K, the three terms are
> -0.206 %/C (Vbe), -0.230 %/C (rhigh tc1), -0.333 %/C (1/theta) = -0.769 %/C.
> None of them is constant: Vbe's slope over Vbe grows as Vbe falls, tc2 and the log of r bend
> the rhigh term, and 1/theta falls by two fifths from -40 to 125 C. So the curve is read in
> x = ln(T / T27): theta = c0 + c1 x + c2 x^2 + c3 x^3, least squares over -40..125 C in 1 C
> steps, from the constants below alone. The cubic leaves 0.006 C.

The constants are the kit's: rhigh tc1 = -2300e-6 /K and tc2 = 2.1e-6 /K^2; npn13G2 (VBIC,
Nx 1, tnom 27 C) IS = 1.2e-17 A, NF = 1.018, XIS = 2.30, EA = 1.056 eV; I27 = 1 uA.

Why the trim is two points and the curve is fixed: a part differs from the nominal law in
scale (its R and CT, an offset of ln code) and in its Vbe (its IS, and its R through the bias,
shift Vbe by a PTAT part, which to first order adds an offset and a gain to ln code). The two
codes take out that offset and gain; what stays is the second order of the Vbe shift, the
cubic's residual and the count's quantisation. On the period law alone, R off by 25 % and
Vbe27 by 20 mV either way leave at most 0.23 C over 0 to 125 C at 64 periods (tools/curve.py's
known-answer tests). A cubic in 1/theta alone, with Vbe and R taken flat, reads the law 3.4 C
off over 0 to 125 C even after the trim: the Vbe and rhigh terms must be in the curve.

On the circuit, the comparator's delay (1.2 to 3.6 % of the period) and the steering edges'
charge (-0.3 to -0.6 %) are the terms that the period law leaves out; the model carries them,
and the trimmed error above is the model's, with them.

## Layout

![tp_core layout](tp_core_layout.png)

tp_core, the PTAT generator with its opamp, its 5:1 mirror and R, is drawn in Magic
(layout/tp_core.tcl), passes signoff's DRC (the kit's KLayout deck) and LVS, and every bench
simulates its extraction. From the CI run:

| Figure | Value |
|---|---|
| tp_core area | 11,658 um2 (118.5 x 98.6 um) |
| tp_core wiring capacitance (Magic, summed per net) | 464.8 fF; node B 61.8 fF, node A 116.1 fF |
| LU.b, largest distance to a substrate tie | 9.12 um (20 um allowed) |
| Wide-line spacing, least margin | 0.040 um (Metal1) |

Matching: Q1 and Q2 are 20 units each in four rows of ten, 4:6, 6:4, 6:4, 4:6, each row
mirrored about one axis, so both centroids lie at the array's centre, with a dummy at each end
of every row; the 5:1 mirror is 1 um halves in D A1 A2 A3 B A4 A5 A5 A4 B A3 A2 A1 D with the
cascodes below their units; the opamp's pair is eight units in ABBA BAAB in one NWell, its
NMOS mirror ABBA; R is one rhigh body, 2 x 112 um. The layout note (docs/layout.md) has the
floorplan and the extraction.

tp_ctrl through the kit's stock OpenROAD flow on the 1.2 V cells (flow/, `make flow`): the
figures are the flow row's of the table.

The other analog blocks (tp_mirror, tp_thresh, tp_comp, tp_startup, tp_lvl) and the 2 pF
capacitor are not drawn: they are simulated as schematics with estimated wire loads, and the
macro's whole area is not known yet.

## Resolution (an estimate)

An estimate, as ngspice has no periodic noise analysis and its devices are silent in
transient: the .noise spectra of the comparator's input, the thresholds and the PTAT currents,
turned into the spread of the 64-period time through kernels derived from the sum of the
half-periods, and the 32 MHz count's quantisation (Tclk / sqrt(6) for two asynchronous edges)
in quadrature; 3 sigma, in C through the period's slope (the noise bench,
tools/noise_est.py; docs/resolution.md derives the kernels). A trip point moved by noise ends
one half-period and starts the next, with opposite signs at the top and bottom crossings, so
what moves both trip points alike (the comparator's noise and offset, the thresholds' common
part) cancels at low frequency, and of the thresholds only vh - vl counts there.

| Term, 3 sigma per 64-period conversion | tt | slow | fast |
|---|---|---|---|
| thresholds (noise_vth_c) | 0.010 C | 0.007 C | 0.015 C |
| comparator (noise_cmp_c) | 0.042 C | 0.035 C | 0.056 C |
| PTAT currents (noise_i_c) | 0.072 C | 0.074 C | 0.066 C |
| all noise (noise_c) | 0.084 C | 0.082 C | 0.087 C |
| count quantisation (quant_c) | 0.027 C | 0.010 C | 0.089 C |
| resolution (res_c), stretch limit 0.1 C | 0.089 C | 0.083 C | 0.125 C |

From the noise bench in the CI run. The estimate with the earlier kernel, which counted the
comparator's flicker where it cancels, read 0.121 / 0.108 / 0.166 C. The stretch limit is met
at tt and slow and missed at fast, where the count alone gives 0.089 C at the shortest period
(0.89 us) and the currents' noise 0.066 C; three attempts at it are in docs/attempts
(resolution-1.md to -3.md), judged on the earlier kernel's figures. A seeded transient-noise run at tt (`make
noise-transient`, 30 conversions, docs/resolution.md) spread by 0.077 C 3 sigma (95 %: 0.061 to
0.103 C) against the estimate's 0.079 C over the same band; with the comparator's noise alone
at ten times its amplitude it spread by 0.197 C against an estimate of 0.342 C, so the
comparator's term errs high, as its later stages filter what its first stage's roll-off lets
through. At 4 periods the quantisation alone is 16 times
larger, 0.35 C an LSB at tt and 27 C: a part trims from 64-period codes, and a 4-period code
suits a fast warning only.

## Not covered

- Only tp_core is drawn. tp_mirror, tp_thresh, tp_comp, tp_startup, tp_lvl and the 2 pF
  capacitor are simulated as schematics with estimated wire loads, so the macro's area, its
  wiring and its whole extraction are not known; signoff's table calls these figures "met on
  the schematic".
- The trimmed error is the model's, over 0 to 125 C in 1 C steps at each corner; the
  transistors check the model's period at -40, 0, 27, 110 and 125 C (model_vs_transistors and
  model_mid_temps).
  The trimmed error over mismatch samples (`make model-spread`) gave 0.37 C at most over ten
  samples at tt (docs/model.md); it is not run at slow and fast.
- The resolution is an estimate (above), checked once against a seeded transient-noise run at
  tt (docs/resolution.md).
- The copies of I0 outside tp_core drift against it (the error terms above) until they are
  drawn as the core's unit.
- tp_ctrl's gate-level bench runs with zero delay; its timing is the flow's static timing at
  the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5 % derate. The flow's
  own `make lvs` fails as installed and is not run: the routed netlist is checked by the
  gate-level bench only.
- tp_ctrl's power on VDD_CORE is not estimated.
- Self-heating (selft=0 on the npn13G2), package stress, ageing and ESD are not modelled; of
  the kit's latch-up rules only LU.b is measured, on tp_core. signoff's DRC of tp_core leaves
  out the antenna and density rules, and the kit's deck checks the space beside a wide Metal1
  to Metal5 line only where the line across the space is narrow: the space between two wide
  lines is measured by the project's own rule-margin script alone.
- The crossing corners (`make crossings`, docs/crossings.md) run without mismatch samples, and
  the model bench runs at tt, slow and fast only, not at the skewed corners.
- Planted faults: with tp_startup removed the core still starts through the opamp's start-up
  clamp, so that fault (no_startup) is not caught; the start-up path is thus redundant, and
  whether the injector stays is open.
