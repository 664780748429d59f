# startup_time_stretch, attempt 2: the cascode bias starts with the injector

On 0bbf623 the core itself is slow to start, and the reason is pc, the cascode gate of every
PTAT copy. The EN edge kicks pc to 3.5 V at tt. After that, only MNpc2 pulls it down, with a
copy of the still small current. The injector brings pg down to 1.75 V by 0.45 us after enable,
but the cascodes stay off while pc is near VDD: I0 stays below 0.13 uA from 0.2 to 0.55 us. The
comparator, the thresholds and vc's source are cascoded copies too, so all of them wait. The
comparator's first edge comes at 0.651 us. (Node voltages from the startup deck as signoff
writes it at tt on 0bbf623, run through ngspice with pc, pg and the injector saved.)

## Change

A long NMOS in tp_startup pulls pc down while the injector is on, next to MNinj on pg:

    MNinc  pc inj VSS  0.45u/300u

It lets go with the injector. After that MPb and MNpc2 set pc as before. The length is the
best of a sweep at tt. Each point is the same deck (tt, 0bbf623, 20 us stop time) with the
device added, and t_start is computed with tools/period.py's start-up functions:

| MNinc length | 40u | 100u | 150u | 200u | 300u | 400u | 600u | none |
|---|---|---|---|---|---|---|---|---|
| t_start at tt | 6.96 us | 5.54 us | 5.36 us | 5.15 us | 5.08 us | 5.21 us | 5.27 us | 5.36 us |

At 40u pc drops to 0.76 V by 0.8 us. The injector holds until about 1.1 us, and when it lets
go the core dips to 0.14 uA (at 1.2 us). At 100u the core starts without the overshoot to
about 2.3 I0. On 0bbf623 that overshoot speeds up the boosted first charge, so without it the
first fall comes at 1.19 us instead of 1.03 us. Above 300u pc moves back towards 0bbf623.

Patch: startup_time_stretch-2.patch (xschem/src/tp_startup.py against 0bbf623), then
`make schematics netlists layout`.

## Runs

    signoff sim signoff/tareperiod.toml startup --corner CORNER --samples 0 --out /tmp/att-start/2-CORNER

on 0bbf623 with the patch. The reference is the same command on 0bbf623 unpatched.

| corner | t_start, 0bbf623 | t_start, attempt 2 | t_i90, 0bbf623 | t_i90, attempt 2 | period | I0 |
|---|---|---|---|---|---|---|
| tt | 5.3640 us | 5.0772 us | 1.2018 us | 0.9545 us | 2.87387 us | 0.99866 uA |
| slow | 13.2228 us | 12.8936 us | 1.5947 us | 1.1594 us | 6.81605 us | 0.52751 uA |
| fast | 2.0922 us | 2.0049 us | 0.5122 us | 0.4262 us | 0.93625 us | 2.25983 uA |

The period and I0 are those of 0bbf623 to the printed digits (6.81604 us at slow before).

## What happened

up's edges at tt, in us after enable:

| | wake | first fall | first counted rise | settled |
|---|---|---|---|---|
| 0bbf623 | 0.651 | 1.025 | 2.490 | 5.364 |
| attempt 2 | 0.441 | 0.848 | 2.203 | 5.077 |

The core and the comparator start 0.2 us sooner, and I0 reaches 90 % 0.25 us sooner. Part of
the gain is luck in the thresholds. vc caught vh at 1.28 V, before vh had settled (1.33 V).
That shortened the first down phase to 1.355 us, against 1.465 us. The first counted period
was still settled (within 0.01 % of the steady period).

Still 0.08 us over 5 us at tt. t_start is t_fall1 + t_low1 + T. Here the core's part,
t_fall1, is 0.85 us, and 1.5 T is 4.31 us. A faster core start cannot take more than t_fall1
off, so the first down phase has to get shorter (attempt 3).

Not run for this attempt: lowi0, restart and the ramps. The injector's own pull-down has its
gate on pc, so pulling pc down also weakens the pull-down that holds the injector on. That is
the path by which a low-current part could be let go early. It needs the lowi0 bench before
the change could be kept. Not adopted.
