Second review of the plan: the cases that held
==============================================

Cases raised by a second reading of the plan and the specification (issue 4). Each entry says
what was wrong with the plan, what the project does now and what guards it. The first review's
findings (DR-1 to DR-12) and their status are in the project's review table.

1. The supply-shift figure had no magnitude
-------------------------------------------

The row bounds shift_c from above only, and the plan defined it as the period change from 3.0
to 3.6 V over a slope that is always negative, so any circuit whose period rises with VDD passed,
however large the rise. The psr bench now measures the period at 3.0, 3.3 and 3.6 V and divides
the largest minus the smallest by the magnitude of the local slope; the middle point counts too.
Known-answer tests cover a positive change with a negative slope (the fast-corner example of the
case: 2.7 C, which must not pass), a negative change, and a spread whose extreme is at 3.3 V. The
same rule, the largest absolute error, is written into the pending description of trim_err_c,
whose model is not built yet.

2. tp_ctrl could re-enable the core about one clock after dropping it
---------------------------------------------------------------------

With start held high, or a start right after done or a short reset, en_lv was low for only one
or two clocks, shorter than the shortest off time the restart bench proves (1 us), and an
injector whose sense node discharges slowly would not re-arm. tp_ctrl now holds en_lv low for at
least 32 clocks (1 us) after every conversion, error and reset, with busy high meanwhile so a
start is not taken. The logic bench measures every en_lv low interval and fails one under
32 clocks, with start held high and with a start waiting at the release of a reset. The restart
bench's shortest off time is that same 1 us.

3. The model's start-up and supply current were never fitted or checked
-----------------------------------------------------------------------

Requirement 5 asks for them, but the plan's block sweeps and the model bench's figures covered
the period only. The model is not built yet; its pending entry now carries the rule: block
sweeps of the core's settling time and of each block's supply current at every corner, both
fitted in the model, and project rows comparing them with the startup and supply benches.

4. The reset value of code was undefined
----------------------------------------

A register cleared to 0 reads hottest, so a shutdown comparing code with a threshold would trip
as soon as reset is released and before any conversion. tp_ctrl now resets code to 16'hFFFF
(coldest); code is valid from the first done and holds until the next, as the port contract in
the RTL's header says. The logic bench checks code in reset, after reset before any conversion,
and after a reset in the middle of a count. The datasheet, not built yet, will carry the same
contract.
