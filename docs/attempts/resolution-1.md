# Resolution, attempt 1: the comparator's first stage sized for flicker

The stretch row resolution asks for 0.1 C (3 sigma) per 64-period conversion. The noise bench's
estimate, res_c, is the quadrature sum of three .noise terms (the thresholds vh and vl, the
comparator's input-referred noise, the charge and discharge currents) and the 32 MHz count's
quantisation. On the sources of commit 0bbf623, tp_core extracted, it printed:

| Corner | noise_vth_c | noise_cmp_c | noise_i_c | noise_c | quant_c | res_c |
|---|---|---|---|---|---|---|
| tt | 0.0113 | 0.0841 | 0.0825 | 0.1184 | 0.0273 | 0.1215 |
| slow | 0.0082 | 0.0641 | 0.0853 | 0.1070 | 0.0104 | 0.1075 |
| fast | 0.0163 | 0.1181 | 0.0743 | 0.1405 | 0.0890 | 0.1663 |

The comparator's term leads at fast and equals the current's at tt. Its input-referred noise at
fast is 11 uV/rtHz at 10 Hz, 1.04 uV/rtHz at 1 kHz and 37 nV/rtHz at 10 MHz: flicker up to
about 1 MHz. 77 % of its variance comes from below 10 kHz and 20 % from above 10 MHz, where
the first stage (gain 6.9 from vc to a - b) keeps most of its gain up to about 90 MHz. A
per-device .noise summary of v(a, b) at fast puts 84 % of the noise at 100 Hz in the four NMOS
loads, MN1, MN2, MN1x and MN2x (gates of 0.5 and 0.375 um2), and 16 % in the input pair (12u/0.5u).

## Change

Every W/L of the first stage stays as it was, so the bias, the gm and the cross-coupled ratio
(alpha 0.75) stay too, and the gate areas grow: loads 16 times, input pair 4 times. MN6, MN7 and
MN8, which copy I(a) and I(b) into the second stage, go to 2u/1u: their noise lies after the
first stage's gain, outside what the bench measures, and at 0.5 um2 it would have come close to
the new first stage's.

| Device | Was | Tried |
|---|---|---|
| MP1, MP2 (input pair) | 12u/0.5u | 24u/1u |
| MN1, MN2 (diode loads) | 1u/0.5u | 4u/2u |
| MN1x, MN2x (cross-coupled) | 0.75u/0.5u | 3u/2u |
| MN6, MN7, MN8 (copies of a and b) | 1u/0.5u | 2u/1u |

## Result

| Corner | noise_vth_c | noise_cmp_c | noise_i_c | noise_c | quant_c | res_c | row |
|---|---|---|---|---|---|---|---|
| tt | 0.0094 | 0.0242 | 0.0822 | 0.0862 | 0.0273 | 0.0904 | met |
| slow | 0.0069 | 0.0167 | 0.0845 | 0.0864 | 0.0104 | 0.0870 | met |
| fast | 0.0133 | 0.0374 | 0.0743 | 0.0843 | 0.0890 | 0.1226 | missed |

The comparator's term falls 3.2 to 3.8 times at every corner. At fast, 63 % of what is left
lies below 10 kHz and 36 % above 1 MHz. The first stage's gain rose to 8.5 and its bandwidth
fell to about 13 MHz (the loads' gates load a and b), which also filters the thresholds'
noise: noise_vth_c fell by 16 to 18 %. The current's term, unchanged, now leads at every corner.
The row is met at tt and slow and missed at fast, where the count alone gives 0.089 C.

## Cost

| | 0bbf623 | Attempt 1 |
|---|---|---|
| First-stage gate area | 15.3 um2 | 82 um2 |
| Supply current, tt (supply.idd_on_ua) | 30.92 uA | 30.88 uA |
| Period, tt (conv4.period_us) | 2.874 us | 2.967 us |
| Period, fast (conv4.period_us) | 0.936 us | 0.986 us |
| Period slope, fast (psr.slope_pct_per_c) | -0.739 %/C | -0.717 %/C |
| Supply shift, fast (psr.shift_c) | 0.082 C | 0.038 C |

No branch is added. The slower first stage adds some 47 ns to each crossing at tt and 25 ns at
fast: the period grows 3.2 % at tt and 5.4 % at fast. The period's slope in ns/C grows a little
(6.92 to 7.07 ns/C per period at fast), so the count's step in C is not worse. conv4's code
error was 0.745 LSB at fast and 0.167 at tt against 1 LSB; it is the fraction of the four
periods against the clock, and moves with the period.

## Runs

Each on the sources of commit 0bbf623 with the patch below applied and the schematics made
again (`make schematics netlists layout`, then `make cosim` for conv4); tp_core extracted, the
other blocks schematic.

    signoff sim signoff/tareperiod.toml noise --corner fast --samples 0 --out /tmp/att-res/1-fast
    signoff sim signoff/tareperiod.toml noise --corner tt --samples 0 --out /tmp/att-res/1-tt
    signoff sim signoff/tareperiod.toml noise --corner slow --samples 0 --out /tmp/att-res/1-slow
    signoff sim signoff/tareperiod.toml conv4 --corner tt --samples 0 --out /tmp/att-res/1-conv4-tt
    signoff sim signoff/tareperiod.toml conv4 --corner fast --samples 0 --out /tmp/att-res/1-conv4-fast
    signoff sim signoff/tareperiod.toml supply --corner tt --samples 0 --out /tmp/att-res/1-supply-tt
    signoff sim signoff/tareperiod.toml psr --corner fast --samples 0 --out /tmp/att-res/1-psr-fast

The 0bbf623 column comes from the same commands on the unpatched sources (noise at tt, slow and
fast, conv4 at tt and fast, supply at tt, psr at fast). The noise bench at tt and fast printed
the res_c of the README's clean-clone run of commit 243609e to the third decimal. The split of
the comparator's and the current's variance by frequency band and the per-device summaries are
from tools/noise_est.py's functions run on the bench's own spectra, and from a copy of the
bench's netlist run by ngspice with a .noise summary; neither is a bench. Not run: loop, startup
and the mismatch rows.

## Patch against 0bbf623

The device table below; `make schematics` writes xschem/tp_comp.sch from it.

```diff
--- a/xschem/src/tp_comp.py
+++ b/xschem/src/tp_comp.py
@@ -19,21 +19,21 @@ DEVICES += [P('MPub', 'xb', 'pg', 'VDD', '2u', '10u', 'vbn bias: one PTAT unit')
      N('MNvb', 'vbn', 'ENB', 'VSS', '0.3u', '0.45u', 'power-down: vbn to VSS')]
 
 # INPUT STAGE AND GAIN NODES
-DEVICES += [P('MP1', 'a', 'vc', 'cs', '12u', '0.5u', 'input pair: near weak inversion for gm; bulk to source for headroom', b='cs'),
-     P('MP2', 'b', 'vth', 'cs', '12u', '0.5u', 'input pair, matches MP1', b='cs'),
-     N('MN1', 'a', 'a', 'VSS', '1u', '0.5u', 'diode load, VSS-referenced'),
-     N('MN2', 'b', 'b', 'VSS', '1u', '0.5u', 'diode load, matches MN1'),
-     N('MN1x', 'a', 'b', 'VSS', '0.75u', '0.5u', 'cross-coupled, alpha 0.75: gain x4, no hysteresis'),
-     N('MN2x', 'b', 'a', 'VSS', '0.75u', '0.5u', 'cross-coupled, alpha 0.75'),
-     N('MN6', 'x6', 'a', 'VSS', '1u', '0.5u', '1:1 copy of I(a)'),
+DEVICES += [P('MP1', 'a', 'vc', 'cs', '24u', '1u', 'input pair: near weak inversion for gm; 24 um2 for flicker; bulk to source', b='cs'),
+     P('MP2', 'b', 'vth', 'cs', '24u', '1u', 'input pair, matches MP1', b='cs'),
+     N('MN1', 'a', 'a', 'VSS', '4u', '2u', 'diode load, 8 um2: its flicker led'),
+     N('MN2', 'b', 'b', 'VSS', '4u', '2u', 'diode load, matches MN1'),
+     N('MN1x', 'a', 'b', 'VSS', '3u', '2u', 'cross-coupled, alpha 0.75: gain x4, no hysteresis'),
+     N('MN2x', 'b', 'a', 'VSS', '3u', '2u', 'cross-coupled, alpha 0.75'),
+     N('MN6', 'x6', 'a', 'VSS', '2u', '1u', '1:1 copy of I(a); 2 um2 for flicker'),
      N('MN6c', 'p', 'vbn', 'x6', '1u', '0.45u', 'cascode: copy independent of VDD'),
      P('MP6', 'y6', 'p', 'VDD', '1u', '0.5u', 'mirror diode; small for little capacitance on p'),
      P('MP6c', 'p', 'pc', 'y6', '1u', '0.45u', 'cascode, matches MP7c'),
      P('MP7', 'y7', 'p', 'VDD', '1u', '0.5u', 'I(a) copy into r'),
      P('MP7c', 'r', 'pc', 'y7', '1u', '0.45u', 'cascode: r balance independent of VDD'),
-     N('MN7', 'r', 'b', 'VSS', '1u', '0.5u', 'I(b) copy out of r'),
+     N('MN7', 'r', 'b', 'VSS', '2u', '1u', 'I(b) copy out of r'),
      P('MP8', 'u', 'p', 'VDD', '1u', '0.5u', 'I(a) copy into u'),
-     N('MN8', 'x8', 'b', 'VSS', '1u', '0.5u', 'I(b) copy out of u'),
+     N('MN8', 'x8', 'b', 'VSS', '2u', '1u', 'I(b) copy out of u'),
      N('MN8c', 'u', 'vbn', 'x8', '1u', '0.45u', 'cascode: u balance independent of VDD'),
      N('MNcr', 'r', 'r', 'VSS', '0.3u', '1u', 'clamp: r high level ~1.2 V above VSS'),
      P('MPcu', 'u', 'u', 'VDD', '0.3u', '1u', 'clamp: u low level ~1.5 V below VDD'),
```
