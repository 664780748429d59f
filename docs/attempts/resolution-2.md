# Resolution, attempt 2: the source and sink mirrors sized for flicker

After attempt 1 the current's term leads at every corner (0.074 C at fast, 0.082 C at tt,
0.084 C at slow). It is the error of the mean charge and discharge current over the 64 periods,
so only its flicker counts. A per-device .noise summary of tp_mirror's two output currents at
fast, 10 Hz, gives:

| Share of the noise power at 10 Hz | Source current | Sink current |
|---|---|---|
| tp_mirror MP1u (source unit, 2u/10u) | 24 % | - |
| tp_mirror MN2u and MN3u (sink mirror, 8u/4u) | - | 53 % |
| tp_mirror MP2u (sink input unit, 2u/10u) | - | 11 % |
| tp_core, the PTAT unit into node B (two 1u/10u halves) | 43 % | 20 % |
| tp_core, the opamp's NMOS mirror M3 and M4 | 18 % | 8 % |
| tp_core, the opamp's input pair | about 14 % | about 7 % |

The sink's own mirror leads the sink, the source's unit a quarter of the source; the rest is
I0's own noise in the core. This attempt takes the part that lies in tp_mirror.

## Change

Attempt 1's comparator, and tp_mirror's current-setting devices at 4 times the gate area with
W/L kept, so their Vgs and the headroom below the cascodes stay as they were:

| Device | Was | Tried |
|---|---|---|
| MP1u (source unit) | 2u/10u | 4u/20u |
| MP2u (sink input unit) | 2u/10u | 4u/20u |
| MN2u, MN3u (sink mirror) | 8u/4u | 16u/8u |

## Result

| Corner | noise_vth_c | noise_cmp_c | noise_i_c | noise_c | quant_c | res_c | row |
|---|---|---|---|---|---|---|---|
| tt | 0.0093 | 0.0238 | 0.0631 | 0.0681 | 0.0262 | 0.0729 | met |
| slow | - | - | - | - | - | - | no value (below) |
| slow, trip 0.5 mV below vh (copy of the deck) | 0.0066 | 0.0163 | 0.0617 | 0.0641 | 0.0098 | 0.0649 | met |
| fast | 0.0132 | 0.0371 | 0.0588 | 0.0708 | 0.0863 | 0.1116 | missed |

The current's term falls 21 % at fast, 23 % at tt and 27 % at slow. At fast the core now gives
most of it: in the same summary of attempt 2, the node-B unit gives 52 % of the source's noise
and 39 % of the sink's, the opamp's mirror 22 % and 16 %, its input pair about 18 % and 13 %,
and tp_mirror's own devices 7 % and 31 %.

At slow the bench gave no value: after the first operating point, the comparator's op 2 mV
below its reference at vh's level failed (gmin and source stepping failed, as they do on every
op of this bench at tt and slow with the extracted core, and the transient op stopped with a
time step too small at upc). The same deck with only that 2 mV changed to 0.5 mV ran through;
an operating point alone at 0.5 and at 10 mV converged too. With attempt 1, which ran at 2 mV, the 0.5 mV copy gives res_c 0.08707 C against
0.08702 C, so the trip point's offset does not move the estimate; the slow row above is that
copy's. It is the same fragile transient op as in the failures list's noise-bench entry, not a
fault of the circuit, and it is not mended here.

## Cost

| | 0bbf623 | Attempt 1 | Attempt 2 |
|---|---|---|---|
| Added gate area, tp_comp and tp_mirror | - | 67 um2 | 379 um2 |
| Gate area on pg added | - | - | 120 um2 |
| tp_mirror's source current, fast / tt (noise bench) | 2.204 / 0.960 uA | same | 2.154 / 0.931 uA |
| Supply current, tt (supply.idd_on_ua) | 30.92 uA | 30.88 uA | 30.78 uA |
| Period, tt (conv4.period_us) | 2.874 us | 2.967 us | 3.055 us |
| Phase margin, fast (loop.pm_deg) | 75.1 deg | - | 72.4 deg |

A 4u/20u unit against the core's 1u/10u halves carries 2.3 % less at fast and 3.0 % less at tt
than the 2u/10u copy did, so the period grows by as much; the two-point trim takes out a fixed
ratio. The 120 um2 more on pg take 2.7 deg of phase margin at fast. conv4's code error at tt
was 0.925 LSB (the fraction of the four periods against the clock; the limit is 1 LSB).

## Runs

On the sources of commit 0bbf623 with the patch below, schematics and netlists made again;
tp_core extracted.

    signoff sim signoff/tareperiod.toml noise --corner fast --samples 0 --out /tmp/att-res/2-fast
    signoff sim signoff/tareperiod.toml noise --corner tt --samples 0 --out /tmp/att-res/2-tt
    signoff sim signoff/tareperiod.toml noise --corner slow --samples 0 --out /tmp/att-res/2-slow
    signoff sim signoff/tareperiod.toml conv4 --corner tt --samples 0 --out /tmp/att-res/2-conv4-tt
    signoff sim signoff/tareperiod.toml supply --corner tt --samples 0 --out /tmp/att-res/2-supply-tt
    signoff sim signoff/tareperiod.toml loop --corner fast --samples 0 --out /tmp/att-res/2-loop-fast

The 0bbf623 column comes from the same commands on the unpatched sources, the attempt 1
column from resolution-1.md's runs.

The slow row's copy: the run.sp that signoff wrote for 2-slow, with `vhv - 0.002` changed to
`vhv - 0.0005`, run by `ngspice -b run.sp` in its own folder beside the same cells.spice, and
the bench's post read it (`SIGNOFF_DIR=<folder> python3 tools/noise_est.py`); attempt 1's
check copy was made the same way from 1-slow. The per-device summaries are ngspice runs of a
copy of the bench's netlist with a .noise summary; they are not benches. Not run: psr, startup
and the mismatch rows.

## Patch against 0bbf623

Attempt 1's hunk of xschem/src/tp_comp.py (resolution-1.md), and:

```diff
--- a/xschem/src/tp_mirror.py
+++ b/xschem/src/tp_mirror.py
@@ -11,7 +11,7 @@ NOTES = [
 ]
 DEVICES = [
     # SOURCE
-    P('MP1u', 'a1', 'pg', 'VDD', '2u', '10u', 'source unit, project unit on pg'),
+    P('MP1u', 'a1', 'pg', 'VDD', '4u', '20u', 'source unit, W/L of the project unit, 4x its area for flicker'),
     P('MP1c', 'a2', 'pc', 'a1', '2u', '2u', 'source cascode, project unit on pc'),
     P('MP1e', 'ps', 'ENB', 'a2', '1u', '0.45u', 'enable, below the cascode'),
     P('MPs1', 'vc', 'upb', 'ps', '0.3u', '0.45u', 'steer to vc; minimum for small Qedge; n-well on dp', b='dp'),
@@ -25,13 +25,13 @@ DEVICES = [
     N('MNr', 'vr', 'vr', 'dp', '0.5u', '1u', 'replica of MNf at I0/4: dn ~ dp'),
 
     # SINK
-    P('MP2u', 'b1', 'pg', 'VDD', '2u', '10u', 'sink input unit, project unit on pg'),
+    P('MP2u', 'b1', 'pg', 'VDD', '4u', '20u', 'sink input unit, as MP1u'),
     P('MP2c', 'b2', 'pc', 'b1', '2u', '2u', 'sink input cascode, project unit on pc'),
     P('MP2e', 'nbc', 'ENB', 'b2', '1u', '0.45u', 'enable of the sink input'),
     rhigh('R1', 'nbc', 'ng', '0.5u', '54u', '160 kohm: I0 R lifts nbc, MN2u and MN3u at Vds ~ I0 R'),
     N('MN2c', 'ng', 'nbc', 'y2', '16u', '2u', 'input cascode, wide: 0.43 V compliance at fast'),
-    N('MN2u', 'y2', 'ng', 'VSS', '8u', '4u', 'mirror input, 32 um2 for matching'),
-    N('MN3u', 'y3', 'ng', 'VSS', '8u', '4u', 'mirror output, matches MN2u'),
+    N('MN2u', 'y2', 'ng', 'VSS', '16u', '8u', 'mirror input, 128 um2: its flicker led the sink'),
+    N('MN3u', 'y3', 'ng', 'VSS', '16u', '8u', 'mirror output, matches MN2u'),
     N('MN3c', 'ns', 'nbc', 'y3', '16u', '2u', 'output cascode, matches MN2c'),
     N('MNk1', 'vc', 'upb', 'ns', '0.3u', '0.45u', 'steer to vc; minimum size'),
     P('MPk2', 'dn', 'upb', 'ns', '0.3u', '0.45u', 'steer to the dump, on the gate of MNk1: breaks before it makes; n-well on dn', b='dn'),
```
