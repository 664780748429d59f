# Design failures

Each failure met while designing tareperiod: what failed, its cause, its fix. Figures are from
the block benches named in each entry or from the sign-off run that the README names.

## tp_ptat and tp_opamp (the PTAT core)

1. **I0 0.937 uA at tt with R sized from the symbol's formula.** Cause: the kit's rhigh model
   gives 9.5 % more than the xschem symbol's value expression, and the simulated delta-Vbe is
   79.4 mV (nf > 1), not UT ln 20 = 77.5 mV. Fix: R sized by simulation, l = 24.4 um
   (79.4 kohm), I0 = 1.00 uA at tt.
2. **The core's operating point settled at zero current (slow) or did not converge (tt); the
   first .op at slow stopped on the HBT self-heating model (NaN).** Cause: a self-biased core has
   a zero-current solution, and npn13G2's self-heating stalls at near-zero
   current and cold. Fix: loop benches carry the start-up injector, so the zero-current state is
   no solution; the loop bench holds I0 in its band or gives no value.
3. **Transient stopped at slow (-40 C) on 10-30 ns EN edges** ('temperature limiting function
   received NaN', timestep too small in a Q2 unit). Cause: npn13G2 self-heating at zero current
   and cold. Fix: the final sizes pass with 10 ns edges at every corner; the kit notes' advice
   (gear, reltol 1e-4) is the sign-off's spice option.
4. **The injector let go before the core ran (1.3 us lost).** Cause: a pull-down gated by EN
   (four 0.45u/100u in series) lifted the sense node to 1.2 V through its channel charge on the
   EN edge. Fix: one 0.45u/100u pull-down with its gate on pc, which has no edge at enable and is
   strong while the core is dead.
5. **I0 overshot to 6x and collapsed to 0.03 uA; start-up 5.5 us at slow.** Cause: a cascoded
   sense copy waited for pc, so the injector pulled pg to about 1 V. Fix: an uncascoded sense copy.
6. **Start-up 4-8 us at slow.** Cause: Cc = 0.49 pF slewed slowly at low I0. Fix: Cc = 96 fF
   with a 296 kohm nulling resistor; phase margin stays 63-64 deg, start-up 2.7 us (core alone).
7. **Phase margin 55-62 deg with tail 2 I0 and load 1 I0.** Cause: the output pole at 1 uA into
   a 1.35 pF pg load. Fix: tail 1 I0, second-stage load 2 I0, M5 at 2 I0.
8. **na and nb floated to -0.28 V in power-down.** Cause: the opamp's tail falling at power-down
   couples through the input pair, leaving the diode-connected npn reverse-biased. Fix: MNa and
   MNb hold both nodes at VSS while EN is low.
9. **The first supply-shift run of the core showed -0.16 % (tt) and +2.1 % (slow).** Cause: the
   default reltol (1e-3) leaves about 1 nA of KCL error in a 1 uA core. Fix: the core's own PSR
   check at reltol 1e-7 gives 0.007 %. The whole sensor's psr bench measures periods in a
   transient at the sign-off's tolerances (reltol 1e-4, trtol 1), over 6 whole periods; its
   three supply points lie on a straight line to 1e-5 of the period.

## tp_comp (the comparator)

10. **td 25-30 ns at fast, and the high trip point moved 6 mV between 3.0 and 3.6 V.** Cause: one
    high-gain node after a diode-loaded stage, whose current balance moved with VDD through
    channel-length modulation, Miller capacitance on the gain stage, and a slow edge into an
    inverter whose threshold follows VDD. Fix: cascoded copies into two high-gain nodes, r
    referred to VSS and u referred to VDD, driving a push-pull stage; the only rail-to-rail node
    is driven hard.
11. **The cross-coupled loads lagged vc by 7 ns.** Cause: large node capacitance (alpha 0.8, L 1
    um) and a deeply-off side to recover. Fix: 1u/0.5u devices and alpha = 0.75.
12. **The u clamp did not clamp** (0.3u/4u let u fall to 0.2 V, so its swing followed VDD). Fix:
    0.3u/1u.

## tp_lvl (the level shifters)

13. **EN rose to 1.7 V during a 1 us VDD ramp with VDD_CORE at 0 V.** Cause:
    the weak pull-up on the shifter's node lags VDD. Fix: a 24 fF cap_cmim from that node to VDD.

## tp_mirror and tp_thresh

14. **A PMOS dump switch into a Vbe-level dump could not pull its node below |Vtp|** (body effect
    with the n-well on VDD): the node sat at 1.42 V at 3.0 V and 1.55 V at 3.6 V, a level that
    follows VDD. Fix: dump nodes near 2 Vbe, the switches' n-wells on the dump node.
15. **Two NMOS steering switches on complementary gates overlapped at the VH edge** and joined vc
    to the dump (-0.021 % of T at tt). Cause: NMOS thresholds follow the terminal voltages. Fix:
    switch pairs of opposite type (two PMOS on complementary gates at the source, an NMOS and a
    PMOS on one gate at the sink), so break-before-make holds by construction.
16. **A two-npn lift in the sink's input put its node at 1.9 V at fast, 3.0 V**, above the PTAT
    copy's compliance (pc is VDD - 2.6 V at fast), so the cascode went triode and the sink moved
    0.11 % with VDD. Fix: the follower's gate from a weak, uncascoded quarter copy stacked on dp.
17. **Without a dummy on vc the period moved +0.053 % at fast** between 3.0 and 3.6 V, from the
    VDD-dependent channel and overlap charge of the vc switches. Fix: MNdm, 0.3u on up (+0.004 %;
    0.6u overshoots to -0.045 %).

## The whole sensor

18. **The powered-down sensor has no operating point**: ngspice's .op with en_lv low stopped on
    npn13G2's self-heating model ('temperature limiting function received NaN') and then failed
    every stepping method. Cause: every npn unit is at zero current. Fix: the transient benches
    start from every node at 0 V (uic) with the supplies ramping, which is also the unpowered
    start the specification asks for; the loop and noise benches take their operating point with
    the sensor enabled.
19. **'Timestep too small' at a comparator edge** (an npn13G2 unit in tp_thresh or tp_ptat, at
    fast and in the 1 ms VDD ramp), with the sizes unchanged. Cause: with the default truncation
    tolerance the step before a comparator edge grew to the 5 ns maximum and the Newton iteration
    at the edge did not converge; turning off self-heating or more iterations did not help, a
    1 ns maximum step did. Fix: trtol = 1 in the sign-off's spice options (a tighter local-error
    limit, so the step shrinks before each edge); the 1 ms ramp then runs in 6.5 minutes.
20. **The PTAT loop relaxed at slow and 3.6 V: pg swung 0.25 V with a ~0.75 us period and the
    oscillator's periods alternated 6.51 / 6.78 us** (the psr bench gave 4.4 C). The loop's small
    signal was stable there (63 deg). Cause: tp_startup's pull-down has its gate on pc, which is
    VDD - 1.5 V at slow, so its current grows with VDD; at 3.6 V it came near the one-unit sense
    copy and the injector fired every cycle. Fix: a two-unit sense copy (2 I0); the psr bench then
    gives 0.016 C at slow. A first fix that compared the sense copy with a mirrored fraction of
    another copy of the same pg failed: both follow the core's current, so the ratio can never
    see its level, the injector let go at once and start-up took 24 us at slow.
21. **d_cosim read the control's vectors backwards.** Cause: d_cosim hands a vector port over
    leftmost bit first. Fix: the wrapper declares its vectors ascending ([0:4], [0:20]), so index
    0 is the first node of the instance's list.
22. **The control's outputs were undefined for the first nanoseconds of conv4.** Cause: rst_n was
    low from time 0, so Icarus saw no falling edge and the asynchronous reset never acted. Fix:
    the bench releases rst_n high, drives it low at 10 ns and high again at 100 ns.
23. **The planted fault (no start-up injector) was not caught.** The dead core gave the startup
    post nothing to measure, so it printed no figure, and the sign-off counts a missing figure as
    an error of the run, not a failed row. Cause: the post treated "never started" like a file it
    could not read. Fix: a sensor that never starts (I0 outside its band, no oscillator, never
    settled) is reported as the window watched after enable (65 us in the startup bench), a lower
    bound that always fails the 20 us row; unreadable files still give no figure.

## Corners and mismatch

24. **Start-up took 16.3 to 21.6 us at slow in mismatch samples, 2 of 10 over 20 us.** Cause:
    I0 spread about 10 % sigma. The kit draws a 10 % Is mismatch for every npn13G2 instance
    whatever its Nx, and the opamp's 1u/4u mirror and 4u/4u pair gave about 5 mV of offset
    against a delta-Vbe of 61 to 77 mV. Start-up was the core plus about 2.5 periods because vc
    first climbed from 0 V to 2 Vbe. Fix: Q1 and Q2 as 20 instances each, a wider resistor
    (2u x 112u), a 60u/4u pair and a 6u/10u mirror, and a first-charge boost of about 3 I0 into
    vc until the first comparator edge. sigma(I0)/I0 is 1.3 % at tt in 30 samples (loop bench,
    commit ff34a17).
25. **At slow and 3.6 V a part with I0 30 % low relaxed**: the injector fired every 5.5 us and
    the oscillator locked 5.3 % off. Cause: the injector let go as soon as the sense copy beat
    its pull-down, and took over again as I0 sagged. Fix: MNhy, a weak pull-down from inj onto
    the sense node, gives the release hysteresis. The lowi0 bench runs that part at slow and
    3.6 V, and the startup post refuses an I0 that moves by more than 2 % over its last periods.
26. **Phasing the steering switches with inverters or a latch left the sensor with no operating
    point**, and a node left floating between two boost switches did the same. Fix: RC-delayed
    phases (rhigh into each gate) with a NAND for the source pair, one gate for the sink pair,
    and a single boost switch (MPbt) under a NAND of up and armed.
27. **The threshold gate derived from o3 made before it broke by 0.22 ns at fast.** Fix: gh rises
    through 30 kohm and a diode and is interlocked on gl. With 100 kohm the operating point
    failed.
28. **A PMOS/NMOS pair as threshold switches failed the operating point at some corners.** Fix:
    two NMOS switches with the interlock above.
29. **psr at slow and -42 C showed a glitch on vth**: MNsl's gate charge pulled vth as gl fell.
    Fix: the interlock above and a half-size dummy on vth driven by the inverse of gl.
30. **The half-period rule of tp_ctrl flagged healthy parts at the hot end.** Cause: at 850 ns a
    half-period is 13 or 14 clocks, so one clock of quantisation is 7 %. Fix: the rule compares
    the halves with one clock of slack added, and the period rule with half a clock.
31. **The logic bench's jump cases failed for a while after the jump.** Cause: the behavioural
    oscillator jumped mid-period, so one period was part old and part new. Fix: jumps at a rising
    edge of the oscillator.
32. **d_cosim kept the control's state over a bench reset.** Cause: the VVP instance is loaded once
    per ngspice session. Fix: each case is its own ngspice run; the bench's temperature comes from
    $temp.
33. **The core's current read negative.** Cause: ibody of the r3_cmc resistor is positive from its
    second terminal to its first. Fix: the benches print -ibody, with a comment.
34. **The 1 ms supply ramp stopped with 'timestep too small'** with a step limit of 20 or 50 ns,
    with trap integration, and with reltol 1e-3 or trtol 3 or 7, each time at tp_thresh's Q2 near
    VDD = 1 V. Fix: KLU, 40 iterations a step and a 10 ns step limit in ramp_slow.sp and
    restart.sp.
35. **The loop bench found no operating point on the whole sensor** after the switch rework
    (gmin and source stepping and the transient op all failed at tt and slow). Cause: the
    sensor oscillates, so its only DC solutions are the oscillator's unstable balance points.
    Fix: the operating point is the end of a 40 us transient with the supplies ramped (optran).
    A loop gain of 9 dB with 29 deg at 10 Hz then showed that vc, still integrating in the
    linearised circuit, coupled into pg and pc, and that an op run before the ac run moved the
    snapshot. Fix: the timing capacitor is set to 1 uF in the loop bench, which parks the
    oscillator at the start of a charge phase, and the ac run takes its own operating point.
36. **The noise bench found no operating point at slow, and with optran its later runs found the
    all-off state** (a swing of 1e-97 V at -42 C) while the post printed a res_c of 0.0005 C.
    Cause: npn13G2's self-heating ('temperature limiting function received NaN' at the first
    iteration). Fix: selft=0 on every npn13G2; at these currents the heating is below 10 mK. The
    noise post now refuses operating points at +-2 C that differ from the centre's by more than
    10 %, and a core current in the noise or ac runs more than 5 % from the centre's.
37. **The planted fault that removes tp_startup was no longer caught**: the startup row passed
    with the injector gone (5.37 us at tt in the fault run). Cause: tp_opamp's start-up clamp
    (MNk0 to MNk2) pulls og low whenever the core is dead, so it starts the core on its own.
    The fault stays as a listed miss, and a second fault, EN and ENB swapped on tp_core, holds
    the startup row to a dead core. Whether the injector stays as a second start-up path is
    open. Without the injector the core also met startup_low_current (17.08 us), restart_time
    (13.63 us) and ramp_start_time (16.42 us) at slow (signoff sim of lowi0, restart and ramp
    at slow on a copy of commit a638ddd with the fault's patch applied): the clamp alone starts
    it in every start-up case tried.
38. **A block saved with `save build/layout/CELL` came back empty**, and its GDS had the path as
    its top cell. Cause: Magic 8.3 renames a cell saved under a path to that path, so a later
    `load` or `getcell CELL` makes a new empty cell. Fix: `cellname filepath CELL build/layout`
    and a bare `save` in every layout script.
39. **Metal1 area (M1.d) on unused gate-contact strips** of the 0.45 um NMOS in tp_opamp and of
    MPen in tp_ptat. Cause: the generator draws a contact bar at both gate ends, below the
    0.09 um2 minimum when the gate is short. Fix: `topc 0` on MNk0, MNen1 and MNen2, and a Metal1
    patch on MPen's bar.
40. **Metal1 notches and spaces in the drawn blocks**: M1.b between the cascode drain strips and
    the opamp's tail bar, and at MNpc1's gate-to-drain join; M1.e where a dummy's wide strap ran
    0.21 um from the mirror's gate bar. Fix: the bar 0.18 um away, one rectangle for the join,
    and the strap 0.26 um from the bar.
41. **NW.e1 at the mirror's NWell tie**: 0.5 um of NWell around a thick-oxide tie where 0.62 um
    is needed. Fix: the tie strip pulled in.
42. **TV1.d on the Miller capacitor's top-plate tab**: the TopVia1 sat too near the edge of a
    1.8 um TopMetal1 tab. Fix: the via centred in the tab.
43. **LVS of the opamp found an extra PMOS, a floating drain and an unmatched tail well.** Cause:
    the last input-pair unit's drain lay beyond the end of the d1 and v1 buses. Fix: the buses
    run to the block's right edge.
44. **M2.b in tp_core's top cell** at the pc track, where the mirror's and the opamp's pc runs
    meet 0.6 um apart. Cause: a Metal2-to-Metal4 via stack at both ends left a 0.1 um Metal2
    notch under the track, where only Metal3 was needed. Fix: via3 alone at the tracks.
45. **The extracted core could not run the benches as they were.** Magic's netlist has no
    selft=0 on the npn13G2 units (the solver stalls on self-heating, failure 36) and names R1
    X13, so the benches' I0 probe found no device. Fix: tools/pex_params.py gives every
    npn13g2 of Magic's extraction selft=0 and names the rhigh between nb and nq XR1, and
    signoff takes that file as tp_core's extraction; R1 moved from tp_ptat to tp_core's own
    netlist, so its probe, @n.xdut.xcore.xr1.nr1[ibody], is the same on the schematic and the
    extraction.
46. **The noise bench lost its operating points on the extracted core.** First 'singular
    matrix' at the dummy npn13G2 units (every terminal on VSS); with them dropped, gmin and
    source stepping failed on every op, where they had converged on the schematic, and the
    transient op that ngspice falls back to failed at random: at -2 C, then at +2 C, and once
    settled with tp_mirror's first-ramp boost set (2.1 uA from the source at slow). Tried and
    dropped: a DC sweep of temp (half the period's temperature slope, -0.36 %/C against
    -0.77 %/C, because the sweep does not re-evaluate the kit's temperature-dependent
    parameters); optran with a 10 us supply ramp (found the all-off state); a 1 Tohm shunt on
    every node (set the boost at slow, on the schematic too). Fix: pex_params.py drops the
    shorted dummies, as LVS does, and moves each rhigh body's capacitance onto the resistor's
    ends; the bench holds both mirrors' boost latch off, as it is after the first period;
    every analysis after the first starts from a reset circuit, whose op then takes the same
    path as the first; and the points at +-2 C are the ends of 40 us starts from a dead
    circuit. The post's check that the noise and ac runs found the running core now compares
    the core's own current, since the mirror's copy differs from it by the copy's ratio.
47. **The drawn core lengthened the period by 4 % at tt** (2.874 us against 2.767 us) with I0
    unchanged. Cause: the core's PTAT units are drawn as 1 um halves and the other blocks'
    copies are 2 um units on the schematic, so the copies carry about 4 % less than I0 (0.960
    uA in the noise bench). Kept: every row holds, and a fixed ratio is trimmed out; the other
    blocks' copies are to be drawn as the same halves.

## The model and its bench

48. **The block sweeps' period came out 0.72 % short at tt** (2.853 against 2.874 us). Cause:
    the block decks left out the schematic wire loads that tareperiod's netlist puts on vc (15
    fF) and on the thresholds. Fix: the wire loads became their own subcircuit, tp_wires,
    which tareperiod and every block deck of the model bench instantiate alike.
49. **The source and sink ratios, fitted linear in temperature, left 0.25 %** at -40 and 125 C,
    and the model's period read 0.23 % short at -40 C. Cause: the copies' ratio to I0 (0.945
    at -40 C, 0.975 at 125 C, the drawn core's halves against the copies' units) bends with the
    gate overdrive. Fix: a quadratic in temperature (0.024 % left), and the edge charges
    quadratic too.
50. **The model's start-up, core time plus Ceff VH / (Isrc + Iboost), gave a negative core
    time.** The core overshoots to more than twice I0 as the injector lets go, and the boost
    into vc with it, so vc reaches VH before I0 has settled: at -40 C the first trip comes at
    1.32 us and I0 reaches 90 % at 1.54 us. Fix: the first charge is a term of its own, the
    time of the first trip and vc's level there, each a quadratic in temperature.
51. **The first charge measured into a held vc came out 0.35 us early**, and with the steering
    held on the comparator never tripped. Causes: vc held at mid-swing drew clamp current until
    EN rose, and a source steered on from power-up charges vc before the comparator wakes,
    where the sensor's own source stays on its dump until the comparator's first high. Fix:
    model_dc also runs the whole sensor until 5.5 us after enable, for its first trip only; the
    period's terms stay the block sweeps'.
52. **The model's start-up read 15 % long at 125 C.** Cause: at 125 C vh is still rising at
    the first trip, which comes at 0.81 V against a settled 1.08 V, so the first low phase is
    a third of the others. Fix: the first trip's shortfall below VH is a model term; the first
    low phase is shorter by Ceff_f times it over Isnk.

## Start-up against the stretch limit

53. **A first-charge boost of about 7 I0 made start-up longer** (5.46 us at tt, against 5.36).
    Cause: vc outran vh, which starts with the core's first current and settles about 0.4 us
    later. vc crossed vh at 0.14 V, and a false cycle followed with armed still set. Kept: the
    3 I0 boost (docs/attempts/startup_time_stretch-1.md).
54. **A pull-down on pc from the injector, 0.45u/40u, delayed start-up to 6.96 us at tt.**
    Cause: pc fell to 0.76 V, the injector held until about 1.1 us, and the core dipped to
    0.14 uA when it let go. Weaker pull-downs gained at most 0.29 us. Not kept
    (docs/attempts/startup_time_stretch-2.md).
55. **The first-discharge sink lengthened the restart after 20 us off from 4.55 to 7.01 us at
    tt.** Cause: the core restarts fast, overshoots and swings back, and the boosted first down
    phase ended with pg still 0.09 V above its final level, so the first counted period was
    7.1 % long. Open: the sink is not in the product (docs/attempts/startup_time_stretch-3.md).

## Resolution attempts

56. **The core sized for flicker lost the loop's phase margin: 26.7 deg at fast** (schematic
    core, against 73.4 deg). The PTAT units at 4u/20u and the opamp's mirror M3 and M4 at
    12u/20u, each four times the gate area, cut the current's noise term at fast by 21 %.
    Cause: the larger mirror costs 30 deg (the units alone left 57.2 deg, with 420 um2 more of
    gate on pg). Not taken; the resolution row stays missed at fast (docs/attempts/resolution-3.md).

## The model over mismatch

57. **The model's start-up read 35 % short on mismatch sample 7 at 125 C** (2.43 against 3.77
    us, `make model-spread` at tt). Cause, not examined further: the gap is about one period,
    so the transistors most likely needed one more period to settle within 1 %, a discrete
    step that the model's smooth start-up terms do not carry. Open: the model_startup row,
    at the corners without mismatch, holds at 3.9 %.

## Skewed corners and the model's supply current

58. **The startup bench stopped at fs, 3.0 V, -40 C** ('timestep too small' in a core npn13G2
    1.3 us after enable, so the row had no value there). Cause: with a 5 ns step limit the
    solver stepped across the core's turn-on, where the cold npn's current rises by decades in
    nanoseconds, and could not recover. Fix: the deck's step limit to 4 ns; the circuit is
    unchanged. The same case now starts in 13.0 us (`signoff sim crossings/crossings.toml
    startup --corner fs_cold_low`).
59. **The headroom bench found no operating point when cold** (ss_bcs, fs at -40 C), and a DC
    sweep from the op of the enabled core fell into the zero-current state. Cause: the
    self-biased core has a zero-current solution, and Newton without the start-up path's
    history lands there. Fix: the bench starts from 0 V with the supplies ramped and drives the
    comparator's input with a slow triangle; its first version also read mid-supply from the
    wrong element of the supply's PWL list and sampled the pairs at 0 V, which the vc levels
    printed beside it showed.
60. **The model's supply current read 2.0 to 2.7 % high at every point.** Cause: the edge's VDD
    charge was taken from the trip onward only (2.4 pC a period at tt), but the supply current
    dips by about 3 uA over the last few hundred ns before each trip, where the comparator's
    first stage leaves saturation; the held levels at mid-swing never see that dip, so the
    model counted the spike and not the dip. Fix: each edge's charge counts from vc at
    mid-swing (1.26 pC a period at tt); the model now reads within 0.74 % of the transistors
    at -40, 0, 27, 110 and 125 C at tt.
61. **The model's supply-current intercept IDD0 came out negative at slow** (-8.4e-8 A), and
    the first high phase output it as the supply current. Fix: the fit keeps IDD0 at zero or
    above (a fit through the origin where the free fit falls below), and the first high phase
    draws the enabled current IDDK I0 + IDD0.
62. **The resolution estimate read 0.121 / 0.108 / 0.166 C (tt / slow / fast), against 0.087 /
    0.081 / 0.125 C after the fix.** Cause: tools/noise_est.py put the comparator's noise and
    S_vh + S_vl through one kernel that peaks at 0 Hz, as if every crossing moved the count's
    end alone; but a trip point ends one half-period and starts the next, so what moves both
    trip points alike (the comparator's noise and offset, the thresholds' common part) cancels
    at low frequency, and the thresholds count as vh - vl there. It also took the currents' mean
    as half the sum of their spectra, which treats the two mirrors' own flicker as common. Fix:
    kernels from the sum of the half-periods (docs/resolution.md), .noise of v(vh, vl) and of
    the currents' sum, and known-answer tests with a Monte-Carlo of crossing sequences. The
    three attempts at the resolution row were judged on the earlier figures.

## Wide-line spacing

63. **M1.e in tp_opamp's layout, unseen by DRC**: the gate bar of MNen1 and MNen2 (0.63 um
    tall) ran 0.21 um under their shared source strap over 1.43 um, against 0.22 um. Cause: a
    bar drawn over both gate contacts rose to the contacts' top edge under the strap; the
    kit's deck and tools/rulemargins.py both check metal against its wide part with KLayout's
    shielding, which flags a space beside a wide line only where the line across it is
    narrow. Fix: the bar 0.28 um tall with a stub to each gate contact, and rulemargins.py
    takes every space and counts those with a wide part on either side; make test stops on a
    negative margin.

## Numerics of the startup and noise benches

64. **The enable fault's startup run stopped at fast** (timestep too small at a Q2 unit, 10 ns
    into the core's power-down edge), so core_enable_swapped gave no value there and CI failed,
    after the change above had moved ENB's wiring capacitance by 0.2 fF. Cause: ngspice's step
    control at that edge, not the circuit: the waveforms are smooth up to the stop, and a 1 ns
    step limit also passed it. Fix: the startup bench gives every node 1e15 ohm to ground; the
    unfaulted run at fast keeps every up crossing within 0.1 ns of the run without it.
65. **The noise bench's operating points failed at tt on the same extraction**: gmin and source
    stepping fail on every op of this bench, and the transient op that ngspice falls back to
    failed in its default 100 ns steps (also in 50 ns) with the comparator at its trip point.
    Fix: the transient op in 20 ns steps. Its end state is the operating point, and a few
    weakly driven nodes (the opamp clamp's gate node k1, the comparator's inner nodes) are still
    moving at its end: the finer steps moved the estimate from 0.0814 to 0.0829 C at slow, and
    left fast at 0.1247 C.

