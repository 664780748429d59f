# startup_time_stretch, attempt 1: a stronger first-charge boost

t_start is the end of the first settled period. The comparator's first edge at enable is not
counted, so the first counted period begins at the first rise of up after the first down phase:

    t_start = t_fall1 + t_low1 + T

t_fall1 is the first fall of up (vc charged from 0 V to VH with I0 and the boost), t_low1 the
first down phase (VH to VL at I0, T/2) and T the steady period. On 0bbf623 at tt: t_fall1 =
1.025 us, t_low1 = 1.465 us, T = 2.874 us, t_start = 5.364 us. 1.5 T alone is 4.31 us, so
5 us needs t_fall1 below about 0.69 us.

## Change

tp_mirror's first-charge boost from about 3 I0 to about 7 I0: MPbu 1.8u/3u to 4.2u/3u. vc
then reaches VH in less than half the time, much as if it were preset nearer VH at enable.
Nothing else changes; the boost is off after the first fall as before.

Patch: startup_time_stretch-1.patch (xschem/src/tp_mirror.py against 0bbf623), then
`make schematics netlists layout`.

## Runs

    signoff sim signoff/tareperiod.toml startup --corner CORNER --samples 0 --out /tmp/att-start/1-CORNER

on 0bbf623 with the patch. The reference is the same command on 0bbf623 unpatched
(/tmp/att-start/0-CORNER).

| corner | t_start, 0bbf623 | t_start, attempt 1 | t_i90 | period | I0 |
|---|---|---|---|---|---|
| tt | 5.3640 us | 5.4626 us | 1.2180 us | 2.87387 us | 0.99866 uA |
| slow | 13.2228 us | 12.8635 us | 1.5950 us | 6.81603 us | 0.52751 uA |
| fast | 2.0922 us | 2.0329 us | 0.5148 us | 0.93625 us | 2.25983 uA |

The period and I0 are those of 0bbf623 to the printed digits (6.81604 us at slow before).

## What happened

up's edges at tt, in us after enable (startup.txt of the run):

| | wake | fall | rise | fall | rise (first counted) | settled |
|---|---|---|---|---|---|---|
| 0bbf623 | 0.651 | 1.025 | 2.490 | 3.923 | - | 5.364 |
| attempt 1 | 0.652 | 0.678 | 0.845 | 1.053 | 2.589 | 5.463 |

The threshold nodes are slower than the boosted vc. vh rises from 0 V at about 0.6 us, with
the core's first current, and settles near 1.0 us. With 7 I0, vc crossed vh at 0.678 us, when
vh was 0.14 V. The comparator fell, vc fell to vl (0.2 V) and up rose at 0.845 us. That false
cycle is too short to be a period. armed is cleared only in a down phase with vc above Vtn,
so it stayed set and the boost charged vc again. vc overshot VH (1.36 V against 1.33 V) and
the first true down phase took 1.54 us. (vc and vh come from the same deck run through
ngspice with those nodes saved, 16 us stop time.) At slow and fast the boosted charges, false
cycle included, still end before 0bbf623's last high phase before the first true down phase
(2.72 against 2.93 us at slow, 0.61 against 0.67 us at fast), hence the small gains there.

The first charge is not the limit at tt. vh is: from the core's first current it needs about
0.4 us to reach 2 Vbe on its decoupling capacitors (0.25 pF each), and 4 I0 into vc's 2 pF
already takes about as long. The start-up row stays met at every corner. Not adopted.
