# Review table

One line for each finding of the design review of the plan (tareperiod: design review of the
plan), with the bench, row or test that answers it and its status at this commit. "Met" means
the named item passed in the sign-off run that the README names; figures are schematic.

| DR | Finding | Answered by | Status |
|---|---|---|---|
| DR-1 | The model leaves out what vc sees (Ceff, Vsw with the thresholds attached, td to current reversal, Qedge) | model bench's per-term shares | Later work (the model, requirement 5). Not built: listed in signoff/pending. Block figures so far: Qedge of tp_mirror 0.06 % (tt) to 0.17 % (fast) of T; tp_comp's edge charge on vc about 8 fC at the vh edge; ~0.8 % more capacitance on vc while discharging (Design failures, and the block benches of the first cut) |
| DR-2 | Phase margin measured without the load on pg | loop bench (whole tareperiod, every consumer on pg, Tian injection between og and pg); loop_phase_margin row | Met at tt, slow and fast. loop_core (tp_core alone with a lumped load) comes with the drawn core |
| DR-3 | Node-B pole and RHP zero inside the loop bandwidth | loop bench prints ugf_mhz beside pm_deg | ugf_mhz printed at every corner (1.16 MHz at slow, under the 1.5 MHz target; 1.37 at tt, 1.55 at fast). The node-B pole (36-79 MHz, C_B ~30 fF) was measured on the core alone, not by a sign-off bench |
| DR-4 | Supply-shift split without margin; dump levels that follow VDD | psr bench (shift_c), supply_shift row; dump levels of tp_mirror set by npn diodes and a follower | Total: met at every corner run so far. Per-contributor split from block supply steps: not a bench yet (listed in signoff/pending) |
| DR-5 | Resolution left out the count's quantisation | noise bench prints noise_c, quant_c, res_c, labelled an estimate | Bench built; stretch row, figures in the README |
| DR-6 | Start-up figure could pass a dead core or a glitching oscillator | startup bench (I0 in its band, first settled period); a sensor that never starts gives no start-up time of its own: the post reports the 65 us window it watched, a lower bound that always fails the row; tools/period.py known-answer tests (dead core, core without oscillator, I0 out of band, glitch, truncated, doubled, swapped, garbled) | Met; the tests pass, their failing cases fail; the no_startup fault fails the row |
| DR-7 | Conversion control failed unsafe | logic bench (tb/tp_ctrl_tb.sv: no oscillator, stop mid-count, 10x fast, 10x slow, osc high at ARM, start held high, start while busy, rst_n mid-count); logic_failures row | Met (0 failures of 40 cases). The rest of tp_ctrl (its flow) is later work |
| DR-8 | Start-up tested only once, from a dead supply | restart bench (off 1, 20, 200 us, off during start-up, VDD ramps of 1 us and 1 ms with en high); EN through tp_lvl in every top bench; idd_off with VDD_CORE at 0; the no_startup fault | Met: restart_time 8.3 / 17.8 / 3.7 us at tt / slow / fast; the fault is caught |
| DR-9 | Loop bench could sit at the zero-current point | loop bench: I0 at the operating point printed, out of band gives no value (tools/period.py loop) | Met: I0 in band at every corner |
| DR-10 | Operating-point table did not match the kit | cells' size notes (R sized on the kit model; Design failures, entry 1) | Done for the first cut: I0 1.00 / 0.53 / 2.27 uA at tt / slow / fast |
| DR-11 | Interdigitation string inverted the 5:1 ratio | LVS of the drawn core | Later work (tp_core layout). Not built: listed in signoff/pending |
| DR-12 | Third-order curve needs tc2 and the Vbe law | tools/curve.py known-answer tests, model bench's trim_err_c | Later work (the model). Not built: listed in signoff/pending |
