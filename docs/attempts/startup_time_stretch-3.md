# startup_time_stretch, attempt 3: a sink boost through the first down phase

t_start = t_fall1 + t_low1 + T. The first down phase, t_low1, is a half period at I0 (1.465 us
at tt on 0bbf623), and it is not part of any counted period. Attempts 1 and 2 worked on
t_fall1 (1.025 us at tt) and found the threshold nodes in the way. Making the first down
phase faster leaves vh and vl the whole of that phase to settle.

## Change

tp_mirror gets a second boost, a sink on vc from the first fall of up to the first rise after
it. It works like the first-charge boost:

- held, a leaky dynamic node like armed: set while EN is low (MPhd), held by 54 fF (Chd),
  leaking about I0/100 (MNhl). It is cleared by MNhc1 and MNhc2 in series, on up and on
  armedb. armed clears in the first down phase, so held clears at the next rise of up, the
  first counted one.
- sink = NOR(up, heldb) drives one switch on vc, MNsw, over MNbs on ng. MNbs is 3u/1u and
  sinks about 0.9 I0. up turns the NOR off directly, so the sink stops at the rise.
- Once held has cleared, sink is low and MNsw is off. Its drain is the only new load on vc.
  While EN is low, ng is at VSS, so nothing flows.

15 devices in tp_mirror, no new port. Patch: startup_time_stretch-3.patch
(xschem/src/tp_mirror.py against 0bbf623), then `make schematics netlists layout`.

The size of MNbs is a compromise. The sink also deepens vc's undershoot below VL at the
first counted rise, by the comparator's delay times the extra slope. That lengthens the
first counted period by about 9 ns per extra I0 at fast, where 1 % of the period is 9.4 ns.
Sweep on the startup deck as signoff writes it (0bbf623 with the patch's devices added,
20 us stop time at tt, 12 us at fast, t_start computed with tools/period.py's start-up
functions):

| MNbs | extra sink | t_start tt | t_start fast | first period after the sink, fast |
|---|---|---|---|---|
| 3u/1u | ~0.9 I0 | 4.68 us | 1.84 us | +0.81 %, settled |
| 4u/1u | ~1.1 I0 | 4.59 us | 2.74 us | +1.08 %, one period more |
| 8u/1u | ~2.1 I0 | 4.39 us | 2.67 us | +2.06 %, one period more |

## Runs

    signoff sim signoff/tareperiod.toml startup --corner CORNER --samples 0 --out /tmp/att-start/3-CORNER

on 0bbf623 with the patch. The reference is the same command on 0bbf623 unpatched.

| corner | t_start, 0bbf623 | t_start, attempt 3 | t_i90 | period, 0bbf623 | period, attempt 3 | I0 |
|---|---|---|---|---|---|---|
| tt | 5.3640 us | **4.6793 us** | 1.2017 us | 2.87387 us | 2.87415 us | 0.99866 uA |
| slow | 13.2228 us | 11.5724 us | 1.5947 us | 6.81604 us | 6.81670 us | 0.52751 uA |
| fast | 2.0922 us | **1.8360 us** | 0.5121 us | 0.93625 us | 0.93636 us | 2.25983 uA |

The stretch limit is met at tt and fast. The period is 0.010 % longer at tt and slow and
0.012 % at fast, from MNsw's drain on vc and the two gates added on up. I0 is unchanged.

up's edges at tt, in us after enable: wake 0.651, first fall 1.026, first counted rise 1.795
(0bbf623: 2.490), settled 4.679. The first counted period is 0.35 % long at tt and 0.20 % at
slow. At fast it is 0.81 % long after the same false cycle that 0bbf623 has there.

With the patch, the same command on the other benches, at the corner named
(`signoff sim signoff/tareperiod.toml BENCH --corner CORNER --samples 0 --out
/tmp/att-start/3-BENCH-CORNER`, with `-j 1` for lowi0 and restart; conv4 after `make cosim`).
The reference column is the same commands on 0bbf623:

| bench | 0bbf623 | attempt 3 |
|---|---|---|
| loop, tt | pm 79.461 deg, ugf 0.66388 MHz, I0 0.99867 uA | pm 78.288 deg, ugf 0.76381 MHz, I0 0.99867 uA |
| conv4, tt | code 368, err 0.133 LSB, period 2.87396 us | code 368, err 0.092 LSB, period 2.87428 us |
| supply, tt | idd_on 30.9183 uA, idd_off 0.000087 uA | idd_on 30.9215 uA, idd_off 0.000088 uA |
| lowi0, slow, 3.6 V | 16.845 us | 14.713 us |
| restart, tt: off 1 / 20 / 200 us / mid-start | 7.1835 / 4.5470 / 4.9875 / 7.1835 us | 6.8563 / **7.0102** / 4.4381 / 6.8563 us |

The sink makes one restart case longer. After 20 us off, the restart rose from 4.55 to 7.01 us
at tt. The row's worst case still falls, from 7.18 to 7.01 us. Here the core restarts fast,
overshoots and swings back. The first fall came at 0.824 us with vh at 1.056 V, and the boosted
first down phase ended at 1.057 us. At that point vh and vl had settled (1.320 and 0.654 V),
but pg had not: 2.141 V against 2.051 V. The copies' current was still low, so the first
counted period was 7.1 % long and t_start waited one period more. On 0bbf623 the slow first
down phase gave the core until 1.658 us. (Node voltages from the restart deck as signoff writes
it at tt, part 1, off-20 us case only, run through ngspice with vc, vh, vl, pg and pc saved.)
The same can happen at slow in a mismatch sample, one slow period (6.8 us) more. The mismatch
rows were not run.

The loop's change is not the sink's. Nothing new is on pg, and MNsw is off at the loop's
operating point. The loop bench's figure moves as much for 1 fF from ng to VSS on 0bbf623:
pm 78.20 deg, ugf 0.771 MHz (10 fF: 78.06 deg, 0.783 MHz). Those two runs are the loop deck
as signoff writes it at tt, with the capacitor added, run through ngspice. The bench's
operating point is the end of a 40 us transient, and any change to that transient moves it.

Not run: ramp, ramp_slow, psr, noise, switches, model, the mismatch samples, restart and
lowi0 at the other corners, and loop, conv4 and supply at slow and fast.

## If it were kept

- The restart after 20 us off needs a fix first (failures, entry 55). For example, the sink
  could also wait for the core: a sense of pg's settling, or a stop above VL.

- The noise bench holds both mirrors' armed at 0 V. held would need the same: in the sink
  fixture, up = 0 and upb = VDD, and an operating point with held set would add 0.9 I0 to
  the sink current.
- The model_dc bench measures the sink at 9 to 11 us with up low. held is still set then,
  since it clears only at the next rise of up, so the measured sink would include the boost.
  The model's first down phase, t_lo_first, would need the boost current as a term of its
  own.
- The schematic and its symbol are regenerated from the table (`make schematics`).

## Why slow cannot reach 5 us

t_start ends a whole settled period, so t_start >= t_rise0 + T, where t_rise0 is the first
counted rise. At slow T is 6.817 us. That alone is 1.8 us over the limit, whatever happens
before the first counted rise. Attempt 3 at slow: wake 1.515 us, first fall 2.933 us (the
first charge at I0 + 3 I0 with I0 = 0.53 uA, and vh still rising), first counted rise
4.742 us, settled 11.572 us. I0 reaches 90 % at 1.59 us.

Scaling CT, or the charge and discharge currents, by k scales the first charge, the first
down phase and T about alike (vh's own start does not scale). The time for the core and the
comparator to start (1.515 us) stays the same:

    1.515 + k (1.418 + 1.809 + 6.817) <= 5 us  gives  k <= 0.35, T_slow <= 2.4 us

With attempt 2's faster core start as well (wake 1.205 us), k <= 0.38 and T_slow <= 2.6 us.
Either way the period must shrink to about a third at every corner. At fast, T would be near
0.33 us: the 64-period count falls from about 1,900 to about 670. The count's quantisation,
Tclk / sqrt(6) / (N T |d ln T / d theta|), rises from about 0.09 C to 0.25 C at 3 sigma,
against a resolution stretch that is already missed at fast (0.166 C). The comparator delay's
share of the period, and with it its share of the supply shift (0.08 % of T at fast in the
supply-shift budget), grows threefold. The fastest period, about 10 clocks, falls below the
conversion control's 13-clock floor. This is analysis only, not a product change. The
start-up budget reaches the same conclusion from its own figures, T_slow about 1 us. The stretch row stays printed as unmet at slow, with the best figure from
these attempts: 11.57 us (attempt 3).
