# Resolution, attempt 3: the PTAT core sized for flicker

After attempt 2 the current's term is still the largest at fast (0.059 C) and most of it is I0's
own noise in the core: the PTAT unit into node B gives 52 % of the source current's noise power
at 10 Hz and 39 % of the sink's, the opamp's NMOS mirror M3 and M4 22 % and 16 %, the opamp's
input pair about 18 % and 13 %. Through the loop, the node-B unit's noise current is I0's, and
the opamp's input noise over R is too.

## Change

Attempts 1 and 2, and in the core, at W/L kept:

| Device | Was | Tried |
|---|---|---|
| tp_ptat MPuA1 to MPuA5, MPuB, MPpc (PTAT units) | 2u/10u | 4u/20u |
| tp_opamp M3, M4 (NMOS mirror) | 6u/10u | 12u/20u |

All seven units change together, so the 5:1 ratio keeps one geometry. The opamp's input pair
stays 60u/4u: its gates lie on nodes A and B, and node B's capacitance is held small for its
pole (the review record's node-B finding).

A variant, 3b, changes the units alone and leaves the opamp's mirror at 6u/10u.

tp_core is drawn, and its layout was not redrawn for this attempt, so both ran with every
block schematic (`--schematic`). Attempt 2 and 0bbf623 ran the same way for reference.

## Result

| Run (schematic core) | Corner | noise_vth_c | noise_cmp_c | noise_i_c | noise_c | quant_c | res_c |
|---|---|---|---|---|---|---|---|
| attempt 2 | tt | 0.0094 | 0.0244 | 0.0623 | 0.0675 | 0.0279 | 0.0731 |
| attempt 2 | fast | 0.0133 | 0.0376 | 0.0597 | 0.0718 | 0.0896 | 0.1148 |
| 0bbf623 | slow | 0.0084 | 0.0668 | 0.0873 | 0.1103 | 0.0115 | 0.1109 |
| attempt 3 | tt | 0.0098 | 0.0248 | 0.0488 | 0.0556 | 0.0291 | 0.0627 |
| attempt 3 | slow | - | - | - | - | - | no value |
| attempt 3 | fast | 0.0154 | 0.0379 | 0.0470 | 0.0623 | 0.0923 | 0.1114 |
| 3b | tt | 0.0091 | 0.0247 | 0.0544 | 0.0604 | 0.0291 | 0.0671 |
| 3b | slow | - | - | - | - | - | no value |
| 3b | fast | 0.0128 | 0.0379 | 0.0520 | 0.0656 | 0.0923 | 0.1133 |

| Run (schematic core) | Phase margin, fast (loop.pm_deg) | UGF, fast (loop.ugf_mhz) |
|---|---|---|
| 0bbf623 | 73.4 deg | 1.03 MHz |
| attempt 3 | 26.7 deg | 0.91 MHz |
| 3b | 57.2 deg | 0.99 MHz |

The current's term falls 21 % at fast (13 % in 3b), but the count's rises: with the core's
units at the same 4u/20u as tp_mirror's source unit, the source carries I0 itself (2.259 uA at
fast against 2.208 uA), the period is 2.1 % shorter, and quant_c goes from 0.0896 to 0.0923 C.
res_c at fast moves from 0.115 to 0.111 C. The row is missed at fast and met at tt.

The loop pays for it. With M3 and M4 at four times the gate area the margin at fast is
26.7 deg, below the 55 deg limit of a binding row; 3b, the same without them, keeps 57.2 deg,
so the larger mirror costs 30 deg (most likely its node d1's pole, which lies inside the loop;
not measured apart). The units' 420 um2 more of gate on pg cost 16 deg: 57.2 deg is above the
limit and below the design's 60 deg target, before mismatch.

At slow neither ran: the first operating point at -40 C failed (gmin and source stepping, then
the transient op stopped with a time step too small at a Q1 unit of the core), and every later
analysis with it; the same deck of 0bbf623 on the schematic core ran through. The 40 us starts
at -42 and -38 C in the same runs settled (tp_mirror's source 0.520 and 0.535 uA). A copy with the
trip point at 0.5 mV failed in the same place. Whether the larger core only moves the
transient op's path or has a slow-corner problem of its own was not found out: the attempt
was dropped on its phase margin.

Cost, besides the margin: 780 um2 more of gate in the core (420 um2 on pg), and the drawn
core would have to be drawn again, its mirror row of 1u/10u halves as 2u/20u halves and the
opamp's mirror four times as large. No branch is added.

## Runs

On the sources of commit 0bbf623 with the patch below (3b: without its tp_opamp hunk), the
schematics and netlists made again, and build/netlist/tp_core.spice made again
(`make build/netlist/tp_core.spice`, which `make netlists` does not rebuild).

    signoff sim signoff/tareperiod.toml noise --corner fast --samples 0 --schematic --out /tmp/att-res/3-fast
    signoff sim signoff/tareperiod.toml noise --corner tt --samples 0 --schematic --out /tmp/att-res/3-tt
    signoff sim signoff/tareperiod.toml noise --corner slow --samples 0 --schematic --out /tmp/att-res/3-slow
    signoff sim signoff/tareperiod.toml loop --corner fast --samples 0 --schematic --out /tmp/att-res/3-loop-fast

3b the same into /tmp/att-res/3b-*; attempt 2's reference into 2s-fast and 2s-tt, and
0bbf623's into 0s-slow and 0s-loop-fast, with the same options. The slow copy at 0.5 mV was
made as in resolution-2.md. Not run: conv4, supply, psr, startup and the extracted core.

## Patch against 0bbf623

Attempt 1's and attempt 2's hunks (resolution-1.md, resolution-2.md), and:

```diff
--- a/xschem/src/tp_opamp.py
+++ b/xschem/src/tp_opamp.py
@@ -22,9 +22,9 @@ DEVICES += [
     P('M1', 'd1', 'inn', 'tail', '60u', '4u',
       '60u/4u input (inn = node A), 0.4 mV pair sigma; bulk to tail bootstraps its gate charge off node B', b='tail'),
     P('M2', 'v1', 'inp', 'tail', '60u', '4u', 'input on node B, matches M1', b='tail'),
-    N('M3', 'd1', 'd1', 'VSS', '6u', '10u',
-      '6u/10u mirror diode at I0: low gm/Id and 60 um2; d1 leaves M1 0.12 V of Vds at fast'),
-    N('M4', 'v1', 'd1', 'VSS', '6u', '10u', 'mirror output'),
+    N('M3', 'd1', 'd1', 'VSS', '12u', '20u',
+      '12u/20u mirror diode at I0: low gm/Id and 240 um2 for flicker; d1 leaves M1 0.12 V of Vds at fast'),
+    N('M4', 'v1', 'd1', 'VSS', '12u', '20u', 'mirror output'),
     N('M5', 'out', 'v1', 'VSS', '10u', '4u',
       '10u/4u at 4 I0: the Vgs of M4, short for little charge on v1'),
 ]
diff --git a/xschem/src/tp_ptat.py b/xschem/src/tp_ptat.py
index 4e856f4..fce2c25 100644
--- a/xschem/src/tp_ptat.py
+++ b/xschem/src/tp_ptat.py
@@ -21,17 +21,17 @@ NQ = 20
 DEVICES = []
 for k in range(1, 6):
     DEVICES += [
-        P(f'MPuA{k}', f'xa{k}', 'pg', 'VDD', '2u', '10u', f'PTAT unit {k} of 5 into node A'),
+        P(f'MPuA{k}', f'xa{k}', 'pg', 'VDD', '4u', '20u', f'PTAT unit {k} of 5 into node A; 4x area, as MPuB'),
         P(f'MPcA{k}', 'na', 'pc', f'xa{k}', '2u', '2u', 'unit cascode'),
     ]
 DEVICES += [
-    P('MPuB', 'xb', 'pg', 'VDD', '2u', '10u', 'PTAT unit into node B: I0'),
+    P('MPuB', 'xb', 'pg', 'VDD', '4u', '20u', 'PTAT unit into node B: I0; 80 um2, its flicker is I0s'),
     P('MPcB', 'nb', 'pc', 'xb', '2u', '2u', 'unit cascode, the only MOS drain on node B'),
 ]
 DEVICES += [npn(f'Q1u{k}', 'na', 'na', 'VSS', f'Q1 unit {k} of {NQ}, Nx 1') for k in range(1, NQ + 1)]
 DEVICES += [npn_nx(f'Q2u{k}', 'nq', 'nq', 'VSS', 4, f'Q2 unit {k} of {NQ}, Nx 4') for k in range(1, NQ + 1)]
 DEVICES += [
-    P('MPpc', 'n1', 'pg', 'VDD', '2u', '10u',
+    P('MPpc', 'n1', 'pg', 'VDD', '4u', '20u',
       'unit copy without cascode: conducts before pc exists, so pc follows pg at start-up'),
     N('MNpc1', 'n1', 'n1', 'VSS', '2u', '4u', 'pc mirror diode at I0'),
     N('MNpc2', 'pc', 'n1', 'VSS', '2u', '4u', 'sinks I0 from the pc diode'),
```

## What bounds res_c

Best recorded figures: at tt and slow the row is met from attempt 1 on (attempt 2: 0.073 and
0.065 C); at fast it stays missed, best 0.112 C (attempt 2, tp_core extracted).

- The count at fast. 64 periods of 0.888 us (the bench's 2 CT Vsw / I0) are 1,818 counts of
  31.25 ns, and at -0.757 %/C a count is 0.073 C; two asynchronous edges give LSB / sqrt(6),
  so 3 sigma is 0.089 C. Of the 0.1 C, this leaves (0.1^2 - 0.089^2)^0.5 = 0.046 C for every
  noise term together at fast. At tt and slow the count gives 0.027 and 0.010 C.
- The comparator, after attempt 1: 0.037 C at fast, 63 % of its variance from below 10 kHz
  (flicker) and 36 % from above 1 MHz (white noise in a first stage of about 13 MHz). Less of
  either costs area again, or bandwidth and so delay, which attempt 1 already raised by 25 ns
  a crossing at fast.
- The thresholds: 0.013 C at fast.
- The current: 0.059 C at fast after attempt 2. With attempt 2's comparator, thresholds and
  count (0.086 C, its period 2.3 % longer), res_c at fast meets 0.1 C only with the current's
  term at 0.032 C or less: 3.5 times less flicker power in I0's path, which is now the core's
  node-B unit, the opamp's mirror and input pair, and tp_mirror's units. Attempt 3 shows what
  area buys there: four times the area in the core's units and the opamp's mirror gave 21 %
  less and cost the loop row (26.7 deg); the units alone gave 13 % less and left 57.2 deg. The
  opamp's input pair cannot grow much: its gates sit on node B.
- A steeper ramp does not help. T = 2 Vsw / ramp, so a crossing noise v in C goes as
  (v / ramp) / (N T), in which the ramp cancels; and a shorter T raises the count's term.
- A longer period would: the count's term goes as 1 / T, and a period 1.3 times longer brings
  it to 0.068 C at fast. It lengthens the slow corner's period (6.8 us) and every start-up
  with it, where the start-up row holds 16.8 us of 20 us with I0 30 % low. Not tried.

So at fast res_c is bounded by the 32 MHz count (0.089 C of 0.1 C) and by the flicker of I0's
path, which no sizing tried here brought below 0.047 C without breaking the loop's margin.

The estimate itself: tools/noise_est.py counts the comparator's input-referred noise at both
crossings with the same sign, the kernel of the thresholds, whose main lobe at DC weighs
flicker N^2. The comparator's noise enters the rising crossing with one sign and the falling
one with the other, so a part slower than the period shifts both trip points alike and leaves
the swing; for it, the kernel would peak at odd multiples of 1 / T and be near zero at DC. The
printed comparator term is thus high by its flicker share. With only the part above 100 kHz
kept, attempt 2's comparator term at fast would be 0.022 C and its res_c 0.108 C: the row
stays missed at fast. The post was left as it is.
