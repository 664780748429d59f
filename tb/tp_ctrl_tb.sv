// Self-checking bench of tp_ctrl against a behavioural oscillator; the last line is "failures = N".
`timescale 1ns / 1ps
`default_nettype none

// It reads only the ports, so the same bench runs on the gate-level netlist.
module tp_ctrl_tb;

  localparam real TCLK     = 31.25;  // 32 MHz
  localparam real T_FAST   = 850.0;  // 125 C
  localparam real T_TYP    = 2750.0; // 27 C
  localparam real T_SLOW   = 6400.0; // -40 C
  localparam int  SETTLE   = 640;    // clocks from en_lv to ARM
  localparam int  OFF      = 32;     // least en_lv low time, clocks
  localparam int  MAX_CLKS = 640 + 500 + 65 * 420;
  real slow_factors[3] = '{2.0, 4.0, 10.0};
  real bases[2] = '{T_FAST, T_SLOW};

  logic clk = 1'b0;
  logic rst_n, start, len64, osc_lv;  // unknown until the reset test drives them
  wire logic en_lv, done, busy, err;
  wire logic [15:0] code;

  tp_ctrl dut (.clk, .rst_n, .start, .len64, .osc_lv, .en_lv, .code, .done, .busy, .err);

  always #(TCLK / 2) clk = ~clk;

  int failures = 0;
  int cases = 0;

  task automatic check(input bit ok, input string what);
    cases++;
    if (ok) $display("PASS %s", what);
    else begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // BEHAVIOURAL OSCILLATOR
  // Its first rise comes first_ns after en_lv rises (0: 5 us plus the low part of a period).
  // Each period is high for high_frac of it, then low. A period that rises jump_at_ns or later
  // after en_lv is jump_factor times as long, so a jump never splits one period's halves; from
  // stop_at_ns it stays at stop_level. high_at_arm holds osc_lv high from 100 clocks before ARM
  // to 10 clocks into it, then low for half a period, so a false edge shows in the code.
  real osc_period_ns = 2600.0;
  real first_ns      = 0.0;
  real high_frac     = 0.5;
  real jump_at_ns    = 0.0;  // 0: no jump
  real jump_factor   = 1.0;
  real stop_at_ns    = 0.0;  // 0: never stops
  bit  stop_level    = 1'b0;
  bit  osc_dead      = 1'b0;
  bit  high_at_arm   = 1'b0;
  int  osc_gen       = 0;    // bumps at every en_lv edge, so a stale oscillator process stops

  always @(en_lv) begin
    osc_gen++;
    if (osc_lv !== 1'bx || en_lv === 1'b1) osc_lv = 1'b0;  // unknown until the reset test sets it
    if (en_lv === 1'b1 && !osc_dead) fork run_osc(osc_gen); join_none
  end

  task automatic run_osc(input int gen);
    realtime t_en = $realtime;
    real p;
    if (high_at_arm) begin
      #((SETTLE - 100) * TCLK);
      if (gen != osc_gen) return;
      osc_lv = 1'b1;
      #(110 * TCLK);
      if (gen != osc_gen) return;
      osc_lv = 1'b0;
      #(osc_period_ns / 2.0);
    end else if (first_ns > 0.0) begin
      #(first_ns);
    end else begin
      #(5000.0 + osc_period_ns * (1.0 - high_frac));
    end
    forever begin
      if (gen != osc_gen) return;
      if (stop_at_ns > 0.0 && $realtime - t_en >= stop_at_ns) begin
        osc_lv = stop_level;
        return;
      end
      p = osc_period_ns;
      if (jump_at_ns > 0.0 && $realtime - t_en >= jump_at_ns) p = p * jump_factor;
      osc_lv = 1'b1;
      #(p * high_frac);
      if (gen != osc_gen) return;
      osc_lv = 1'b0;
      #(p * (1.0 - high_frac));
    end
  endtask

  // RISES AND THE COUNTED WINDOW
  // ARM opens SETTLE clocks after en_lv rises, and a rise reaches it through a two-flop
  // synchroniser, so the count runs from the first rise later than SETTLE - 2 clocks after
  // en_lv to the Nth rise after it. The code must equal those clocks within one.
  realtime rises[$];
  realtime en_rose = 0.0;
  always @(posedge en_lv) begin
    rises.delete();
    en_rose = $realtime;
  end
  always @(posedge osc_lv) rises.push_back($realtime);

  function automatic real counted_clocks(input int n);
    int k = -1;
    for (int i = rises.size() - 1; i >= 0; i--)
      if (rises[i] > en_rose + (SETTLE - 2) * TCLK) k = i;
    if (k < 0 || k + n >= rises.size()) return -1.0;
    return (rises[k + n] - rises[k]) / TCLK;
  endfunction

  function automatic bit code_is(input real expect_code);
    return expect_code > 0.0 && ($itor(code) - expect_code) <= 1.0 && (expect_code - $itor(code)) <= 1.0;
  endfunction

  // MONITORS
  // en_lv low time: from its fall, or from the release of a reset, to its next rise.
  realtime en_fell = 0.0;
  bit      en_fell_seen = 1'b0;
  int      short_off = 0;
  real     gaps[$];
  always @(negedge en_lv) begin
    en_fell = $realtime;
    en_fell_seen = 1'b1;
  end
  always @(posedge rst_n) begin
    en_fell = $realtime;
    en_fell_seen = 1'b1;
  end
  always @(posedge en_lv)
    if (en_fell_seen) begin
      gaps.push_back(($realtime - en_fell) / TCLK);
      if (($realtime - en_fell) < OFF * TCLK - 0.01) begin
        short_off++;
        $display("  en_lv low for only %0.1f ns", $realtime - en_fell);
      end
    end

  function automatic real least_gap();
    least_gap = 1.0e9;
    foreach (gaps[i]) if (gaps[i] < least_gap) least_gap = gaps[i];
  endfunction

  function automatic string gap_list();
    gap_list = "";
    foreach (gaps[i]) gap_list = {gap_list, $sformatf(" %0.1f", gaps[i])};
  endfunction

  int   done_pulses = 0;
  int   wide_done = 0;
  logic done_q = 1'b0;
  always @(posedge clk) begin
    if (done === 1'b1) done_pulses++;
    if (done === 1'b1 && done_q === 1'b1) wide_done++;
    done_q <= done;
  end

  // code: 16'hFFFF and err low from a reset to the first done; out of reset, code and err move
  // only with done, and err falls only when a start is taken (en_lv rising).
  bit          fresh = 1'b1;
  int          fresh_bad = 0;
  int          code_moves = 0;
  logic [15:0] code_q;
  logic        err_q, en_q;
  always @(negedge rst_n) fresh = 1'b1;
  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b1) begin
      if (fresh && done !== 1'b1 && (code !== 16'hFFFF || err !== 1'b0)) begin
        if (fresh_bad < 5) $display("  after reset before done: code=%h err=%b at %0.1f ns", code, err, $realtime);
        fresh_bad++;
      end
      if (done !== 1'b1 && (code !== code_q || (err !== err_q && !(err === 1'b0 && en_lv === 1'b1 && en_q === 1'b0)))) begin
        if (code_moves < 5) $display("  code or err moved without done at %0.1f ns", $realtime);
        code_moves++;
      end
      if (done === 1'b1) fresh = 1'b0;
    end
    code_q = code;
    err_q  = err;
    en_q   = en_lv;
  end

  // Unknown outputs: from the first reset on, every output change and every clock edge.
  bit reset_seen = 1'b0;
  int unknown = 0;
  wire logic [19:0] outs = {en_lv, code, done, busy, err};
  always @(outs or posedge clk or negedge clk)
    if (reset_seen) begin
      #0.001;
      if ($isunknown(outs)) begin
        if (unknown < 5) $display("  unknown output at %0.3f ns: %b", $realtime, outs);
        unknown++;
      end
    end

  // HELPERS
  // Waits for done, at most max_clks clocks; returns 1 if it came.
  task automatic wait_done(input int max_clks, output bit came);
    came = 1'b0;
    for (int i = 0; i < max_clks; i++) begin
      @(posedge clk);
      #1;
      if (done) begin
        came = 1'b1;
        return;
      end
    end
  endtask

  task automatic set_osc(input real period_ns, input real frac = 0.5, input real jump_at = 0.0,
                         input real factor = 1.0, input real stop_at = 0.0, input bit level = 1'b0,
                         input bit dead = 1'b0, input bit high_arm = 1'b0, input real first = 0.0);
    osc_period_ns = period_ns;
    high_frac     = frac;
    jump_at_ns    = jump_at;
    jump_factor   = factor;
    stop_at_ns    = stop_at;
    stop_level    = level;
    osc_dead      = dead;
    high_at_arm   = high_arm;
    first_ns      = first;
  endtask

  task automatic pulse_start(input bit l64);
    @(negedge clk);
    len64 = l64;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    len64 = ~l64;  // len64 is sampled at start only
  endtask

  function automatic int periods(input bit l64);
    return l64 ? 64 : 4;
  endfunction

  // One conversion of the oscillator as set; it must end without err, code within 1 LSB.
  task automatic passing(input string name, input bit l64);
    bit came;
    real expect_code;
    int n = periods(l64);
    pulse_start(l64);
    wait_done(MAX_CLKS, came);
    expect_code = counted_clocks(n);
    check(came && !err && code_is(expect_code),
          $sformatf("%s: N=%0d T=%0.1f ns code=%0d expected %0.2f err=%0b", name, n, osc_period_ns,
                    code, expect_code, err));
    check(!en_lv, $sformatf("%s: en_lv low after done", name));
    repeat (40) @(negedge clk);
  endtask

  task automatic normal(input string name, input real period_ns, input bit l64);
    set_osc(period_ns);
    passing(name, l64);
  endtask

  // One conversion that must end in an error: err, code 0, en_lv low, done pulsed.
  task automatic failing(input string name, input bit l64);
    bit came;
    string what = $sformatf("%s, %0d periods", name, periods(l64));
    pulse_start(l64);
    wait_done(MAX_CLKS, came);
    check(came && err && code == 16'd0, $sformatf("%s: done=%0b err=%0b code=%0d", what, came, err, code));
    @(negedge clk);
    check(!en_lv, $sformatf("%s: en_lv low after the error", what));
    repeat (40) @(negedge clk);
  endtask

  // Mid-count: 20 periods into a 64-period count, 2 into a 4-period one.
  function automatic real mid(input real period_ns, input bit l64);
    return SETTLE * TCLK + (l64 ? 20.0 : 2.0) * period_ns;
  endfunction

  // THE FAILURE CASES, at a base period and a length
  task automatic failure_cases(input real t, input bit l64);
    string at = $sformatf("at %0.0f ns", t);
    set_osc(t, .dead(1'b1));
    failing({"no oscillator ", at}, l64);
    set_osc(t, .stop_at(mid(t, l64)));
    failing({"oscillator stops low mid-count ", at}, l64);
    set_osc(t, .stop_at(mid(t, l64)), .level(1'b1));
    failing({"oscillator stops high mid-count ", at}, l64);
    foreach (slow_factors[i]) begin
      real k = slow_factors[i];
      set_osc(t, .jump_at(mid(t, l64)), .factor(k));
      failing($sformatf("%0.0fx slow mid-count %s", k, at), l64);
      set_osc(t * (1.0 + k) / 2.0, .frac(k / (1.0 + k)));
      failing($sformatf("high half %0.0fx long %s", k, at), l64);
      set_osc(t * (1.0 + k) / 2.0, .frac(1.0 / (1.0 + k)));
      failing($sformatf("low half %0.0fx long %s", k, at), l64);
    end
    set_osc(t, .jump_at(mid(t, l64)), .factor(0.1));
    failing({"10x fast mid-count ", at}, l64);
    set_osc(t, .jump_at(mid(t, l64)), .factor(1.3));
    failing({"period 30 % long mid-count ", at}, l64);
    set_osc(t, .jump_at(mid(t, l64)), .factor(0.7));
    failing({"period 30 % short mid-count ", at}, l64);
    set_osc(t * 2.3 / 2.0, .frac(1.3 / 2.3));
    failing({"high half 30 % long ", at}, l64);
    set_osc(t * 2.3 / 2.0, .frac(1.0 / 2.3));
    failing({"low half 30 % long ", at}, l64);
  endtask

  // Just inside the 25 % rules. At the fast period a whole clock is 4 % of a period, so the
  // case stands 5 points inside there.
  task automatic inside_cases(input real t, input real r, input bit l64);
    string at = $sformatf("at %0.0f ns", t);
    set_osc(t, .jump_at(mid(t, l64)), .factor(1.0 + r));
    passing($sformatf("period %0.0f %% long mid-count %s", 100 * r, at), l64);
    set_osc(t, .jump_at(mid(t, l64)), .factor(1.0 - r));
    passing($sformatf("period %0.0f %% short mid-count %s", 100 * r, at), l64);
    set_osc(t * (2.0 + r) / 2.0, .frac((1.0 + r) / (2.0 + r)));
    passing($sformatf("high half %0.0f %% long %s", 100 * r, at), l64);
    set_osc(t * (2.0 + r) / 2.0, .frac(1.0 / (2.0 + r)));
    passing($sformatf("low half %0.0f %% long %s", 100 * r, at), l64);
  endtask

  // start while busy: pulses of start with the other length in SETTLE, in COUNT and in the
  // off-time after done are ignored; the conversion keeps its length and is the only one.
  task automatic poke_start(input bit l64, input string what);
    @(negedge clk);
    check(busy === 1'b1, $sformatf("%s: busy when start comes", what));
    len64 = l64;
    start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic busy_cases(input real t, input bit l64);
    bit came;
    int pulses_before;
    real expect_code;
    string what = $sformatf("start while busy at %0.0f ns, %0d periods", t, periods(l64));
    set_osc(t);
    pulses_before = done_pulses;
    pulse_start(l64);
    repeat (100) @(negedge clk);
    poke_start(~l64, {what, ", in SETTLE"});
    #(mid(t, l64) - 104 * TCLK);
    poke_start(~l64, {what, ", in COUNT"});
    wait_done(MAX_CLKS, came);
    expect_code = counted_clocks(periods(l64));
    check(came && !err && code_is(expect_code),
          $sformatf("%s: code=%0d expected %0.2f", what, code, expect_code));
    poke_start(~l64, {what, ", after done"});
    repeat (OFF + 40) @(negedge clk);
    check(!en_lv && !busy && done_pulses == pulses_before + 1,
          $sformatf("%s: no second conversion (%0d dones)", what, done_pulses - pulses_before));
  endtask

  // start held high: back-to-back conversions, each right, en_lv low >= OFF clocks between
  task automatic held_cases(input real t, input bit l64);
    bit came;
    real expect_code;
    string what = $sformatf("start held high at %0.0f ns, %0d periods", t, periods(l64));
    set_osc(t);
    @(negedge clk);
    len64 = l64;
    start = 1'b1;
    for (int k = 0; k < 3; k++) begin
      wait_done(MAX_CLKS, came);
      expect_code = counted_clocks(periods(l64));
      check(came && !err && code_is(expect_code),
            $sformatf("%s, conversion %0d: code=%0d expected %0.2f", what, k, code, expect_code));
      if (k == 0) gaps.delete();
    end
    @(negedge clk) start = 1'b0;
    check(gaps.size() == 2 && least_gap() >= OFF && gaps[0] < OFF + 4 && gaps[1] < OFF + 4,
          $sformatf("%s: en_lv low%s clocks between conversions", what, gap_list()));
    repeat (OFF + 40) @(negedge clk);
  endtask

  // start held high through an error: the next conversion waits its off-time and is right.
  task automatic held_error_cases(input real t, input bit l64);
    bit came;
    real expect_code;
    string what = $sformatf("start held high through an error at %0.0f ns, %0d periods", t, periods(l64));
    set_osc(t, .dead(1'b1));
    @(negedge clk);
    len64 = l64;
    start = 1'b1;
    wait_done(MAX_CLKS, came);
    check(came && err && code == 16'd0, $sformatf("%s: error, err=%0b code=%0d", what, err, code));
    set_osc(t);
    gaps.delete();
    wait_done(MAX_CLKS, came);
    @(negedge clk) start = 1'b0;
    expect_code = counted_clocks(periods(l64));
    check(came && !err && code_is(expect_code),
          $sformatf("%s: next conversion code=%0d expected %0.2f err=%0b", what, code, expect_code, err));
    check(gaps.size() == 1 && gaps[0] >= OFF,
          $sformatf("%s: en_lv low%s clocks after the error", what, gap_list()));
    repeat (OFF + 40) @(negedge clk);
  endtask

  // rst_n mid-count: en_lv drops at once, code reads 16'hFFFF until the next done (the fresh
  // monitor), and a start waiting at release still sees OFF clocks of en_lv low.
  task automatic reset_cases(input real t, input bit l64);
    bit came;
    real expect_code;
    realtime t_rel;
    string what = $sformatf("rst_n mid-count at %0.0f ns, %0d periods", t, periods(l64));
    set_osc(t);
    pulse_start(l64);
    #(mid(t, l64) - 2 * TCLK + 7.0);
    check(en_lv && busy && rises.size() > 2, {what, ": the conversion is running"});
    rst_n = 1'b0;
    #0.1;
    check(!en_lv, {what, ": en_lv low at once, before any clock edge"});
    #(3 * TCLK);
    check(code == 16'hFFFF && !err && !done, $sformatf("%s: in reset code=%h err=%0b", what, code, err));
    @(negedge clk) rst_n = 1'b1;
    t_rel = $realtime;
    len64 = l64;
    start = 1'b1;
    @(posedge en_lv);
    check(($realtime - t_rel) >= OFF * TCLK,
          $sformatf("%s: en_lv low for %0.1f clocks after release", what, ($realtime - t_rel) / TCLK));
    @(negedge clk) start = 1'b0;
    len64 = ~l64;
    wait_done(MAX_CLKS, came);
    expect_code = counted_clocks(periods(l64));
    check(came && !err && code_is(expect_code),
          $sformatf("%s: conversion after reset code=%0d expected %0.2f", what, code, expect_code));
    repeat (OFF + 40) @(negedge clk);
  endtask

  // THE CASES
  initial begin
    // reset with unknown inputs and no clock edge yet: every output known at once
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    check(!$isunknown(outs), $sformatf("in reset before any clock: outputs %b", outs));
    #(3 * TCLK);
    check(code == 16'hFFFF && !en_lv && !done, $sformatf("in reset: code=%h en_lv=%0b", code, en_lv));
    start = 1'b0;
    len64 = 1'b0;
    osc_lv = 1'b0;
    #(2 * TCLK);
    @(negedge clk) rst_n = 1'b1;
    repeat (40) @(negedge clk);  // past the off-time after reset
    check(code == 16'hFFFF && !err && !busy,
          $sformatf("after reset, before any conversion: code=%h err=%0b busy=%0b", code, err, busy));

    // NORMAL CONVERSIONS
    normal("fast 4 periods, first after reset", T_FAST, 1'b0);
    normal("tt 4 periods", T_TYP, 1'b0);
    normal("tt 64 periods", T_TYP, 1'b1);
    normal("fast 64 periods", T_FAST, 1'b1);
    normal("slow 4 periods", T_SLOW, 1'b0);
    normal("slow 64 periods", T_SLOW, 1'b1);
    normal("slow mismatched part 64 periods", 7980.0, 1'b1);
    normal("odd period 4", 1234.567, 1'b0);
    check(code != 16'hFFFF, "code holds the last conversion between conversions");

    // Uniformly slow or fast from the start is a colder or hotter part to the control.
    for (int l = 0; l < 2; l++) begin
      foreach (slow_factors[i])
        normal($sformatf("uniformly %0.0fx slow at %0.0f ns reads colder", slow_factors[i], T_FAST),
               slow_factors[i] * T_FAST, l[0]);
      normal($sformatf("uniformly 10x fast at %0.0f ns reads hotter", T_SLOW), T_SLOW / 10.0, l[0]);
    end

    // FAILURE CASES
    for (int l = 0; l < 2; l++) begin
      foreach (bases[b]) failure_cases(bases[b], l[0]);
      set_osc(T_FAST / 10.0);
      failing("10x fast at 850 ns", l[0]);
      set_osc(T_SLOW * 10.0);
      failing("10x slow at 6400 ns, no rise in ARM", l[0]);
      set_osc(T_SLOW * 10.0, .first((SETTLE + 50) * TCLK));
      failing("10x slow at 6400 ns, first rise in ARM", l[0]);
      set_osc(T_FAST, .dead(1'b1));
      failing("error before a good conversion", l[0]);
      check(err && code == 16'd0 && !busy,
            $sformatf("err and code 0 held until the next start, %0d periods: err=%0b code=%0d",
                      periods(l[0]), err, code));
      set_osc(T_FAST);
      pulse_start(l[0]);
      repeat (20) @(negedge clk);
      check(!err && code == 16'd0 && busy,
            $sformatf("err cleared by the start, code 0 held until done, %0d periods: err=%0b code=%0d",
                      periods(l[0]), err, code));
      repeat (MAX_CLKS) begin
        @(negedge clk);
        if (!busy) break;
      end
      check(!err && code_is(counted_clocks(periods(l[0]))),
            $sformatf("good conversion after an error, %0d periods: code=%0d err=%0b", periods(l[0]), code, err));
      repeat (OFF + 40) @(negedge clk);
    end

    // JUST INSIDE THE RULES
    for (int l = 0; l < 2; l++) begin
      inside_cases(T_FAST, 0.20, l[0]);
      inside_cases(T_TYP, 0.23, l[0]);
      inside_cases(T_SLOW, 0.24, l[0]);
    end

    // osc_lv high at ARM: the level must not count as an edge
    for (int l = 0; l < 2; l++)
      foreach (bases[b]) begin
        set_osc(bases[b], .high_arm(1'b1));
        passing($sformatf("osc_lv high at ARM at %0.0f ns", bases[b]), l[0]);
      end

    for (int l = 0; l < 2; l++)
      foreach (bases[b]) begin
        busy_cases(bases[b], l[0]);
        held_cases(bases[b], l[0]);
        held_error_cases(bases[b], l[0]);
        reset_cases(bases[b], l[0]);
      end

    // rst_n after an error and in SETTLE: code back to 16'hFFFF, err low
    set_osc(T_FAST, .dead(1'b1));
    failing("error before a reset", 1'b0);
    @(negedge clk) rst_n = 1'b0;
    #(3 * TCLK);
    check(code == 16'hFFFF && !err, $sformatf("rst_n after an error: code=%h err=%0b", code, err));
    @(negedge clk) rst_n = 1'b1;
    repeat (OFF + 10) @(negedge clk);
    set_osc(T_FAST);
    pulse_start(1'b0);
    repeat (200) @(negedge clk);
    rst_n = 1'b0;
    #(3 * TCLK);
    check(!en_lv && code == 16'hFFFF && !err, $sformatf("rst_n in SETTLE: en_lv=%0b code=%h", en_lv, code));
    @(negedge clk) rst_n = 1'b1;
    repeat (OFF + 10) @(negedge clk);
    normal("fast 4 periods after a reset in SETTLE", T_FAST, 1'b0);

    check(short_off == 0, $sformatf("en_lv low >= 32 clocks between conversions (%0d short)", short_off));
    check(wide_done == 0, $sformatf("done one clock wide (%0d wide)", wide_done));
    check(fresh_bad == 0, $sformatf("code 16'hFFFF and err low from reset to the first done (%0d bad)", fresh_bad));
    check(code_moves == 0, $sformatf("code and err move only with done or a start (%0d moves)", code_moves));
    check(unknown == 0, $sformatf("no unknown output during or after reset (%0d seen)", unknown));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // a hung bench is a failure, bounded by a count of clocks
  initial begin
    repeat (2_000_000) @(posedge clk);
    $display("FAIL bench did not finish within 2,000,000 clocks");
    $display("cases = %0d", cases);
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule

`default_nettype wire
