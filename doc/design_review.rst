Design review record
====================

Every finding against the plan and against the first cut, with the case that fails, its
severity, what was done and what covers it. Severity A breaks a binding row or CI, B costs
margin, C is hygiene. A status of met names a row or test that passed in the clean-clone run
given in the README; every open item is also in signoff/pending.

Findings on the plan
--------------------

These were found by reading and hand calculation before any circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 5 3 22 22 18 12

   * - Id
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR-1
     - A
     - At fast, 20 to 40 fF beyond CT on vc, a charge step at each steering edge and the
       switch-to-current delay lengthen the period by 1 to 2 %, against the model's 0.3 %.
     - The model takes Ceff, Vsw, td and Qedge from block benches, each term's share printed.
     - model bench, row model_vs_transistors
     - met: 0.073 / 0.048 / 0.115 % at tt / slow / fast; the delay is 1.2 to 3.6 % and the
       edge charge -0.3 to -0.6 % of the period
   * - DR-2
     - A
     - Phase margin measured on tp_core alone misses the consumers' gates and the pg wiring,
       and falls from 60 to about 48 deg.
     - The loop is broken between og and pg inside the whole tareperiod. tp_core's own
       loop_core bench lumps the consumers' gates and wiring on pg (0.90 pF) and pc
       (0.36 pF), taken from the pg_load bench at the three corners.
     - loop bench, rows loop_phase_margin and the two mismatch rows; loop_core in
       signoff/tp_core.toml
     - met
   * - DR-3
     - B
     - Node B's pole and a right-half-plane zero inside the loop's bandwidth at slow.
     - Node-B capacitance kept small and the UGF at slow below 1.5 MHz; the loop bench prints
       ugf_mhz.
     - loop bench at slow
     - met: 0.55 MHz at slow
   * - DR-4
     - B
     - At fast the supply-shift split summed to 0.47 C of 0.5 C, with the dump levels, trip
       points and opamp PSRR left out.
     - Dump levels independent of VDD; the total is a row. The split per contributor is a
       target, not a row.
     - psr bench, row supply_shift
     - total met; the split is not built
   * - DR-5
     - B
     - The resolution figure left out the count's quantisation (0.095 C of 0.1 C at fast).
     - res_c is the quadrature sum of the .noise estimate and the quantisation.
     - noise bench, stretch row resolution
     - built; the stretch row is missed
   * - DR-6
     - A
     - A dead core or a glitching first period could pass the start-up figure.
     - t_start needs I0 in the run's own band, still over the last periods, and a first period
       within 1 % of the steady one.
     - tests/test_period.py (dead core, glitch, truncated and relaxing cases)
     - met
   * - DR-7
     - A
     - On a time-out the code read coldest; a slow or chattering oscillator gave a plausible
       code; an unprimed edge detector counted a false edge.
     - err forces code 0, every period lies in 13 to 420 clocks, the detector is primed at ARM.
     - logic bench, row logic_bench
     - met
   * - DR-8
     - A
     - Start-up was shown only from a dead supply: restarts with en, supply ramps, en through
       the level shifter at 1.08 V and VDD before VDD_CORE were never simulated.
     - restart and ramp benches; every bench drives en_lv through tp_lvl; the fault
       no_startup removes the injector.
     - rows restart_time, ramp_start_time, slow_ramp_start_time, vdd_first_enable,
       vdd_first_current; faults no_startup and core_enable_swapped
     - rows met. The fault no_startup is a listed miss: tp_opamp's start-up clamp starts the
       core without the injector. core_enable_swapped fails the startup row as it must
   * - DR-9
     - B
     - The loop bench could sit at the all-off operating point and report no gain.
     - The loop runs on the whole circuit with its injector, and I0 at the operating point must
       lie in its band.
     - loop bench; tests/test_period.py test_loop_in_band_and_out
     - met
   * - DR-10
     - C
     - The operating-point table did not match the kit (Vbe, rhigh spread and tc2, I0 at fast,
       rhigh's effective width).
     - Table rebuilt from the kit's corners; R sized on its effective width.
     - device reasons in each cell's table
     - met (read)
   * - DR-11
     - A
     - The mirror's interdigitation string inverted the 5:1 ratio.
     - Units named for their node, drawn in 1 um halves as D A1 A2 A3 B A4 A5 A5 A4 B A3 A2
       A1 D (A to node A, B to node B).
     - LVS of the drawn core in signoff/tp_core.toml; the fault q2_unit_on_na shows that LVS
       catches a unit on the wrong node
     - met
   * - DR-12
     - A
     - A cubic from 1/theta alone leaves 2.65 C after the trim (tools/curve.py finds 3.4 C
       for the kit's law).
     - The curve is derived from the period equation with rhigh's tc1 and tc2 and the npn
       Vbe law.
     - tools/curve.py known-answer tests, row trimmed_error
     - met: 0.284 / 0.305 / 0.335 C at tt / slow / fast, worst at 0 C

Cases of the second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 3 22 22 18 12

   * - Id
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
     - Status
   * - S-1
     - A
     - The supply-shift figure had no magnitude: a period that rises with VDD passed however
       large the rise (2.7 C at fast in the worked case).
     - shift_c is the largest minus the smallest period over 3.0, 3.3 and 3.6 V, over the
       magnitude of the slope.
     - tests/test_period.py supply_shift cases; row supply_shift
     - met
   * - S-2
     - A
     - tp_ctrl could re-enable the core one or two clocks after dropping it, shorter than the
       shortest off time shown to restart.
     - en_lv is held low for at least 32 clocks (1 us) after every conversion, error and reset.
     - logic bench; restart bench at 1 us off
     - met
   * - S-3
     - B
     - The model's start-up and supply current were never fitted or checked.
     - Block sweeps of the core's settling and each block's supply current, fitted in the
       model and compared with the startup and supply benches.
     - model bench, rows model_startup and model_supply
     - met: start-up within 2.27 / 0.46 / 3.95 %, supply current within 2.32 / 2.03 / 2.67 %
       at tt / slow / fast
   * - S-4
     - B
     - code was undefined after reset; 0 reads hottest and would trip a shutdown.
     - code resets to 16'hFFFF and is valid from the first done.
     - logic bench reset cases, on RTL and on the routed netlist; the datasheet's port
       contract
     - met

Findings on the first cut
-------------------------

These were shown by simulation of the first cut unless marked read.

.. list-table::
   :header-rows: 1
   :widths: 5 3 22 22 18 12

   * - Id
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR-13
     - A
     - Start-up at slow in mismatch samples took 16.3 to 21.6 us, 2 of 10 over 20 us; I0
       spread about 10 % sigma from the opamp's offset.
     - npn arrays of 20 instances, a wider resistor, a 60u/4u input pair and 6u/10u mirror;
       a first-charge boost shortens the first ramp.
     - rows startup_time_mismatch_tt and startup_time_mismatch_slow; period_spread
     - met with the extracted core: 14.06 us worst of 40 samples at slow, 5.88 us of 30 at
       tt; the period's sigma/mean 1.62 % at tt
   * - DR-14
     - A
     - At slow and 3.6 V a part with I0 30 % low relaxed: the injector fired every 5.5 us and
       the oscillator locked 5.3 % off with no error.
     - The injector's release has hysteresis; the startup post refuses an I0 that still moves
       over the last periods.
     - lowi0 bench, row startup_low_current; tests/test_period.py relaxing cases
     - met with the extracted core: 16.84 us with I0 at 0.369 uA
   * - DR-15
     - B
     - At the 125 C period the RTL accepted an oscillator 2x to 10x slow with no error.
     - err when the half-periods differ by more than 25 % or a period leaves the first
       counted one by more than 25 %.
     - logic bench cases at 850 ns, 2.75 us and 6.4 us periods
     - met; a part uniformly slow from the start still reads colder, by design
   * - DR-16
     - B
     - At ff, 3.0 V, 125 C the comparator's local cascode gate floated 0.5 V above pc.
     - The cascode gates take pc directly.
     - switches and conv4 benches at every corner
     - met
   * - DR-17
     - A
     - restart at fast took about 30 minutes and ended CI with SIGNOFF FAIL.
     - Supply ramps moved to the ramp and ramp_slow benches. The 1 ms ramp at fast still takes
       13 to 19 minutes, so it runs outside CI (make slow-ramp-fast) and is listed as such.
     - CI time and the longest run in the README; docs/crossings.md for the fast ramp
     - met in CI: 30 min 35 s, longest run 8 min 5 s (ramp_slow at tt); the fast 1 ms ramp
       is listed in signoff/pending; with tp_core extracted it gave 2.25 us in 12 min 55 s
       (make slow-ramp-fast on the sources of commit 16c58b1)
   * - DR-18
     - B
     - The posts' I0 band followed the corner's name, and I0 came from a replica resistor
       with its own mismatch draw.
     - The band follows the run's own process, resistor corner and temperature; I0 is the
       current in the core's resistor.
     - tests/test_period.py test_startup_at_125c_on_typical_models_reads_started
     - met
   * - DR-19
     - B
     - conv4's window ended before four periods of a slow mismatch sample.
     - The window follows the settle time and N + 1 of the slowest period, with margin.
     - conv4 bench; tests/test_period.py test_conv4_count_window_past_the_stop_fails
     - met
   * - DR-20
     - B
     - The steering and threshold switches made before they broke at the VL edge (read).
     - RC-delayed phases with a NAND for the source pair, one gate for the sink pair, and a
       delayed threshold gate interlocked on gl.
     - switches bench, row switch_break_before_make
     - met
   * - DR-21
     - B
     - Phase margin of 60.8, 62.2 and 60.9 deg left little room for mismatch.
     - Opamp compensation reworked with the new core; 60 deg is a target, 55 deg the limit.
     - rows loop_phase_margin_mismatch_tt and loop_phase_margin_mismatch_corners
     - met with the extracted core: 73.5 deg worst (fast, sample 4), above the 60 deg target
   * - DR-22
     - B
     - VDD ramping with VDD_CORE at 0 V was never simulated (read).
     - A case of the ramp bench.
     - rows vdd_first_enable and vdd_first_current
     - met
   * - DR-23
     - C
     - A negative power-down current could pass (read).
     - The supply post refuses a negative, zero or missing current.
     - tests/test_period.py test_supply_negative_or_zero_current_fails
     - met
   * - DR-24
     - C
     - The project leaned on documents outside it and its review record was split (read).
     - This file is the one record; comments and documents stand alone.
     - reading
     - met (read)

Findings on the drawn core
--------------------------

These were met while tp_core was drawn, extracted and put back into the benches.

.. list-table::
   :header-rows: 1
   :widths: 5 3 22 22 18 12

   * - Id
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
     - Status
   * - L-1
     - B
     - The core's PTAT units are drawn as 1 um halves while the other blocks' copies are
       2 um units: the copies carry about 4 % less than I0 at tt and 6 % at slow, and the
       period grows by as much.
     - None yet: a fixed ratio is trimmed out; the copies are to be drawn as the same halves.
     - noise bench (i0_src_ua against i0_core_ua); model bench for the ratio over temperature
     - open: other blocks not drawn. The ratio bends from 0.945 at -40 C to 0.975 at 125 C;
       the model carries it as a quadratic and the trim leaves 0.34 C at most
   * - L-2
     - A
     - Magic's extraction carried no selft=0, named R1 by number, kept shorted dummies and left
       each rhigh body a node with only capacitance; the benches lost their I0 probe and the
       noise bench its operating points.
     - tools/pex_params.py writes the netlist that signoff simulates from Magic's; R1 moved
       to tp_core's own netlist; the noise bench resets before each analysis and takes its
       points at +-2 C from transient starts.
     - signoff's pex and lvs checks of that netlist; every bench in CI
     - met
   * - L-3
     - B
     - loop_core needs the load of the rest of the sensor on pg and pc.
     - pg_load bench (signoff sim at each corner, commit 243609e): 0.81 to 0.86 pF on pg and
       0.25 to 0.32 pF on pc; loop_core lumps 0.90 pF and 0.36 pF with the wiring.
     - row loop_core_phase_margin in signoff/tp_core.toml
     - met: 70.9 deg worst (fast)

Findings on the finished specification
---------------------------------------

These were shown on the extracted core by simulation at settings that CI does not run (skewed
corners, other temperatures, waveforms), or by reading where marked.

.. list-table::
   :header-rows: 1
   :widths: 5 3 22 22 18 12

   * - Id
     - Sev
     - Failing case
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR-25
     - A
     - The PTAT copies outside tp_core are 2 um schematic units against the core's 1 um
       drawn halves: they run 3.9 % (tt) to 5.7 % (slow) low, and their ratio to I0 drifts
       from 0.945 at -40 C to 0.975 at 125 C, the largest single term of the trimmed error.
     - Each copy to be drawn as the core's own unit when its block is drawn. Until then the
       drift is printed as a term of the trimmed error and listed in the datasheet.
     - make model-curve (the reading with the ratio held at 27 C beside the fitted one)
     - open: -0.21 C at 0 C and -0.68 C at -40 C at tt (make model-curve, sources of commit
       769549c); the copies are not drawn yet
   * - DR-26
     - B
     - The skewed MOS corners were never simulated, and the startup deck stopped at fs,
       3.0 V, -40 C with 'timestep too small' in a core npn; the opamp's input pair has
       little Vds at fast.
     - sf and fs, hot and cold, at both supply ends in the crossings; the startup deck's step
       limit 4 ns; a headroom bench prints each input pair's Vds - Vdsat.
     - make crossings; docs/crossings.md
     - met: every deck gives a value at the eight skewed crossings and every row holds there
       (make crossings, sources of commit 25d3704); the opamp's pair keeps 65 mV at sf hot,
       where the loop gain is 43.3 dB and the phase margin 74.5 deg
   * - DR-27
     - B
     - The resolution estimate integrated the comparator's noise and S_vh + S_vl through a
       kernel that peaks at 0 Hz, so flicker counted where it cancels.
     - The kernel derived from the sum of the half-periods; vh - vl from a .noise of the
       difference.
     - tests/test_noise_est.py known-answer tests; make noise-transient (docs/resolution.md)
     - met for the estimate: res_c 0.087 / 0.081 / 0.125 C at tt / slow / fast, from 0.121 /
       0.108 / 0.166 C, and 0.089 / 0.083 / 0.125 C with the bench's transient op in 20 ns
       steps (clean-clone CI run of commit f28933c); the stretch row stays missed at fast,
       where the count alone gives 0.089 C (signoff/pending). The seeded transient at tt
       spread by 0.077 C against the estimate's 0.079 C over its band (docs/resolution.md)
   * - DR-28
     - B
     - The datasheet gave the supply current at 27 C only and left out the edges' charge, the
       clock's accuracy, the trim's error budget, the trim at other temperatures, the copies'
       drift and CT's share of the untrimmed spread (read).
     - Each added, the figures generated from named runs.
     - the datasheet's supply and CT tables (tools/datasheet_supply.py); tools/curve.py trim
       and gains
     - met (read)
   * - DR-29
     - C
     - The model's Vbe law had XIS 3.89 and EA 0.985 eV against the kit's 2.30 and 1.056;
       its supply current was negative in the first high phase at slow and 2.0 to 2.7 % high
       everywhere; vdd was checked against 2.9 to 3.7 V; no comparison at 0 or 110 C.
     - The law is called a curve fit with the kit's values beside it (held at the kit's XIS
       it leaves 0.15 % of Vsw, half the period's budget); the edge charge counted from
       mid-swing, IDD0 non-negative; vdd 3.0 to 3.6 V; 0 and 110 C compared.
     - rows model_supply and model_mid_temps; tests/test_model_sv.py
     - met: model_supply 0.56 to 0.99 %, model_mid_temps 0.044 to 0.066 % (make
       model-curve, sources of commit 769549c)
   * - DR-30
     - B
     - tp_core's layout has no dummies on the opamp's NMOS mirror, no dummy npn rows, no
       no-fill over its matched structures and single-cut vias in Q1's path.
     - Dummies, no-fill shapes, dummy npn rows and 2x2 vias when the layout is next drawn.
     - DRC, LVS, the layout's printed margins
     - open: none of these is drawn
   * - DR-31
     - C
     - The xschem leaves were device lists written by a generator, not schematics (read).
     - Each leaf drawn by hand as its circuit; the generator and its tables retired.
     - plain diff of each leaf's netlist against the generated one, and netgen
       (docs/schematics.md)
     - met: one header line differs in each of the seven; netgen matches all seven
   * - DR-32
     - A
     - In tp_opamp's layout the gate bar of MNen1 and MNen2, 0.63 um tall, ran 0.21 um under
       their shared 1.1 um source strap over 1.43 um: M1.e asks 0.22 um beside a line wider
       than 0.3 um (measured on the GDS). The kit's deck, which signoff runs, flags such a
       space only where the line across it is narrow, and the rule-margin script checked it
       the same way, so neither showed it.
     - The bar 0.28 um tall, 0.56 um from the strap, with a stub to each gate contact; the
       rule-margin script counts a space with a wide part on either side, and make test
       stops on a negative margin.
     - tests/test_rulemargins.py (two wide lines, the bar under the strap); make test's
       rule-margin step
     - met: least Metal1 space beside a wide line 0.26 um against 0.22 um (make test in the
       clean-clone CI run of commit f28933c); tp_core's DRC and LVS pass there
