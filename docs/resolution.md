# Resolution: the estimate and its transient check

The resolution is the spread of one 64-period conversion, 3 sigma, in C through the period's
temperature slope (-0.79 %/C at tt). Four things spread it: the comparator's input-referred
noise, the thresholds vh and vl, the charge and discharge currents, and the 32 MHz count.
ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
bench (`benches/noise.sp`) takes .noise spectra at operating points and `tools/noise_est.py`
turns them into the spread; `make noise-transient` checks that with seeded noise in transient.

## Crossings

The count runs from a rise of up (a bottom crossing) over 2N half-periods, a crossing every
T/2. A half-period lasts (level it ends at - level it starts at) / s, s = I0 / CT, so a trip
point moved by x_j moves the N-period time by sigma_j w_j x_j / s: sigma_j is +1 at a top and
-1 at a bottom, w_j is 2 inside (a crossing ends one half-period and starts the next) and 1 at
the two ends. With theta = pi f T the sums over the tops and over the bottoms are
D = 2 sin(N theta) / sin(theta) and D cos(theta), and:

- What shifts both trip points alike goes through v^2 = 4 sin^2(N theta) tan^2(theta / 2), zero
  at 0 Hz and as f^4 near it, 16 N^2 at odd multiples of 1/T (noise there aliases to a steady
  offset). That is the comparator's noise (it trips at vh + v_cmp going up and at vl + v_cmp
  going down) and the thresholds' common part c = (vh + vl) / 2.
- Half the thresholds' difference d = vh - vl widens every half-period alike: u^2 =
  4 sin^2(N theta) / tan^2(theta / 2), 16 N^2 at 0 Hz.
- c and d are correlated when S_vh differs from S_vl: a cross term (S_vh - S_vl) / 2 u v.

S_d is a .noise of v(vh, vl), and S_c follows from S_vh + S_vl = 2 S_c + S_d / 2. In tp_thresh
vh and vl are one bias current through two stacked diodes, fully correlated: S_vh = 4 S_vl and
S_d = S_vl below 100 Hz. The thresholds' spectra go through the comparator's first-stage roll-off;
the comparator's is its first stage's output noise over its DC gain. All are integrated from
1 Hz to 1 GHz. Counting 2N crossings at weight 2 instead (one end twice, the other not) leaves
v^2 = 4 sin^2(N theta) / cos^2(theta / 2), which keeps an f^2 floor at 0 Hz; the Monte-Carlo of
crossing sequences in `tests/test_noise_est.py` gives the weights above (for an offset that
wanders as 1/f^2 the other count gives twice the variance).

## Currents

The source charges CT while up is high and the sink discharges it otherwise. With the
magnitudes' mean m = (i_src + i_snk) / 2 and half difference delta = (i_src - i_snk) / 2, the
charge missing over the count is the integral of m + q delta, q = +1 charging and -1
discharging. m goes through (N T)^2 sinc^2(pi f N T) / I0^2, delta through
v^2 / (2 pi f)^2 / I0^2. S_m is a .noise of v(nis, nid), the two magnitudes' sum: the source and
the sink share the core's noise but not their mirrors', and S_sum / (S_src + S_snk) is 1.4 to
1.5 below 1 kHz (2 would be full correlation). Taking 0.5 (S_src + S_snk) for the mean, as the
estimate did, counted the mirrors' flicker as if it were common.

The count adds Tclk / sqrt(6) (two asynchronous edges). T = 2 CT Vsw / I0 leaves out the
comparator's delays and reads 3.6 % short of the transient's period at tt.

## Figures

Noise bench, tp_core extracted, the other blocks schematic; 3 sigma per 64-period conversion,
in C. Runs /tmp/h3/run_tt (commit e3eaf9e), /tmp/h3/run_slow (e8b2bf7) and /tmp/h3/run_fast
(769549c), each with uncommitted changes: the bench and the estimate as committed in 3b702a3
(its post, rerun on each folder, prints the same figures). The circuits are the same in the
three commits.

| Term | tt | slow | fast |
|---|---|---|---|
| thresholds (noise_vth_c) | 0.0103 | 0.0075 | 0.0146 |
| comparator (noise_cmp_c) | 0.0421 | 0.0348 | 0.0555 |
| currents (noise_i_c) | 0.0708 | 0.0724 | 0.0659 |
| all noise (noise_c) | 0.0830 | 0.0807 | 0.0874 |
| count (quant_c) | 0.0273 | 0.0104 | 0.0890 |
| resolution (res_c), stretch limit 0.1 | 0.0874 | 0.0814 | 0.1247 |
| before: res_c with the old kernels | 0.1215 | 0.1075 | 0.1663 |

The clean-clone CI run of commit f28933c, whose noise bench takes its transient op in 20 ns
steps, gives res_c 0.0887 / 0.0829 / 0.1247 and the currents' term 0.0723 / 0.0741 / 0.0659 at
tt / slow / fast; the thresholds' and the comparator's terms move by less than 0.0006. The
operating point is the end of that transient, where a few weakly driven nodes are still moving
(Design failures, entry 65).

The comparator's term halves: its flicker (11 uV/rtHz at 10 Hz at fast) cancels within each
period and only what lies near odd multiples of 1/T counts. What is left is mostly its first
stage's white noise: at tt, 40 % of the term's variance lies above 100 MHz, where the first
stage's gain falls from 5.7 to 0.6 at 1 GHz. The stages after it, slower, are not counted; the
transient check below finds the term about half as large. The currents now lead at every
corner. The stretch row is met at tt and slow; at fast the count alone is 0.089 C.

## Transient check

`make noise-transient` runs the noise bench at tt, then `tools/noise_tran.py` and
`benches/noise_tran.sp`: the whole sensor as netlist/tareperiod.spice wires it, started from
0 V with en_lv at 1 us, and the 64-period time from the first rise of osc_lv after 640 clocks,
as tp_ctrl counts it. Five noises go in from one seeded record (numpy default_rng(1)) shaped to
the bench's spectra:

- the comparator's input-referred noise (the bench's inoise), in series with tp_comp's vc input;
- vh and vl between tp_thresh and tp_comp, drawn with their measured correlation (S_vh, S_vl
  and S_d);
- the currents' mean, into vc with the sign of the phase (a behavioural source on up), and
  their half difference, in parallel with the copies into vc.

The record runs from 1 Hz, the estimate's lower bound: below 23.8 kHz it is drawn once over
1 s on a 1 us grid; above, where its samples decorrelate within microseconds, it is drawn anew
inside each run's window on a 2 ns grid up to 125 MHz (the runs' step limit is 2 ns). Each run
takes a 222 us window at a seeded place in its own 1/30 s of the record, so flicker below
1/(N T) shows as offsets between runs, as between real conversions. The generated files stay
under the output folder.

The 3 sigma in C uses the estimate's N T and slope for both. The interval is chi-square's on
runs - 1 degrees of freedom; it takes the runs as independent, though neighbours 33 ms apart
share the record's flicker below some 30 Hz.

All sources, 30 runs: `make -o netlists -o layout noise-transient
NOISE_OUT=/tmp/h3/noise_transient` (the target on the build folder's netlists and layout as
they stood), on commit 769549c with uncommitted changes (the estimate and the check as
committed in 3b702a3), 2026-12-26. It took 109 min, two runs at a time on a shared machine,
about 7 min a run; a trial run at a 1 ns step (11 min) had let us expect 5 min, 75 min in all.

| | 3 sigma per conversion |
|---|---|
| transient, 30 runs (t64 sigma 35.8 ns, mean 183.928 us) | 0.0767 C (95 %: 0.061 to 0.103 C) |
| estimate over the record's band, 1 Hz to 125 MHz | 0.0792 C (thresholds 0.0103, comparator 0.0342, currents 0.0707) |
| estimate to 1 GHz (noise_c) | 0.0830 C |

The transient lies 3 % below the estimate over its band. The currents make 80 % of that
variance, so this set checks their term most; with the earlier kernels and currents the band's
estimate would have been 0.116 C, above the interval.

Comparator only, at ten times its amplitude, 12 runs: `python3 tools/noise_tran.py --noise
/tmp/h3/noise_transient/estimate/spec/noise/tt --out /tmp/h3/noise_transient_cmp --runs 12
--seed 2 --only cmp --scale 10`, on commit 2df49bc (this note uncommitted), 65 min, about
11 min a run. Here the comparator's term is the whole spread and the kernels part widely;
4.5 mV rms over the band is still small against the 0.66 V swing.

| | 3 sigma per conversion |
|---|---|
| transient, 12 runs (t64 sigma 92.0 ns) | 0.197 C (95 %: 0.140 to 0.336 C) |
| estimate over the band, 1 Hz to 125 MHz | 0.342 C |
| the same with the earlier kernel | 0.804 C |

The earlier kernel lies far outside the interval. The estimate lies 73 % above the transient,
just above the interval. It refers the comparator's noise to its input through the first
stage's roll-off alone (a gain of 5.7, 3 dB down near 75 MHz), but the comparator trips after
its second stage and inverters, which are slower: the period runs 3.6 % longer than
2 CT Vsw / I0, some 50 ns a crossing. White noise above their bandwidth averages out before the
trip; integrated to 25 MHz only, the estimate gives 0.201 C. At one times the comparator's term
is then nearer 0.02 C than the 0.042 C that the estimate prints, which errs on the high side.
This set's mean 64-period time is 0.27 us (0.15 %) shorter than the first set's, as if the
larger noise tripped the comparator early; that was not looked into.

## Left out

- The comparator's noise is measured 2 mV below vh's level and taken as the same at vl's.
- The thresholds' and the currents' noise share the core's (pg, pc); the estimate and the check
  treat them as independent.
- The bench gives spectra, not phases: cross-spectra are taken as real.
- The count's quantisation is not in the transient; it adds in quadrature.
