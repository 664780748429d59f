// Self-checking bench of tp_ctrl against a behavioural oscillator; the last line is "failures = N".
`timescale 1ns / 1ps
`default_nettype none

module tp_ctrl_tb;

  localparam real TCLK     = 31.25;  // 32 MHz
  localparam real T_FAST   = 850.0;  // 125 C
  localparam real T_TYP    = 2750.0; // 27 C
  localparam real T_SLOW   = 6400.0; // -40 C
  localparam int  MAX_CLKS = 640 + 500 + 65 * 420;
  real slow_factors[3] = '{2.0, 4.0, 10.0};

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
  // Starts low osc_start_ns after en_lv rises. Each period is high for high_frac of it, then
  // low. A period that rises jump_at_ns or later after en_lv is jump_factor times as long, so
  // a jump never splits one period's halves; from stop_at_ns it stays low. high_at_arm holds
  // osc_lv high from 100 clocks before ARM to 10 clocks into it, with the first rise 52 clocks
  // into ARM, so a false edge shows in the code.
  real osc_period_ns = 2600.0;
  real osc_start_ns  = 5000.0;
  real high_frac     = 0.5;
  real jump_at_ns    = 0.0;  // 0: no jump
  real jump_factor   = 1.0;
  real stop_at_ns    = 0.0;  // 0: never stops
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
      #((640 - 100) * TCLK);
      if (gen != osc_gen) return;
      osc_lv = 1'b1;
      #(110 * TCLK);
      if (gen != osc_gen) return;
      osc_lv = 1'b0;
      #(osc_period_ns / 2.0);
    end else begin
      #(osc_start_ns + osc_period_ns * (1.0 - high_frac));
    end
    forever begin
      if (gen != osc_gen) return;
      if (stop_at_ns > 0.0 && $realtime - t_en >= stop_at_ns) return;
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
  // The code must equal the clocks between the rise that started COUNT and the Nth rise after.
  realtime rises[$];
  realtime count_began;
  always @(posedge en_lv) rises.delete();
  always @(posedge osc_lv) rises.push_back($realtime);
  always @(posedge clk)
    if (dut.state == dut.S_ARM) count_began = $realtime + TCLK;

  function automatic real counted_clocks(input int n);
    int k = -1;
    for (int i = 0; i < rises.size(); i++)
      if (rises[i] < count_began - TCLK) k = i;
    if (k < 0 || k + n >= rises.size()) return -1.0;
    return (rises[k + n] - rises[k]) / TCLK;
  endfunction

  // MONITORS
  realtime en_fell = 0.0;
  bit      en_fell_seen = 1'b0;
  int      short_off = 0;
  always @(negedge en_lv) begin
    en_fell = $realtime;
    en_fell_seen = 1'b1;
  end
  always @(posedge rst_n) begin  // a reset counts as en_lv going low
    en_fell = $realtime;
    en_fell_seen = 1'b1;
  end
  always @(posedge en_lv)
    if (en_fell_seen && ($realtime - en_fell) < 32 * TCLK - 0.01) begin
      short_off++;
      $display("  en_lv low for only %0.1f ns", $realtime - en_fell);
    end

  int   done_pulses = 0;
  int   wide_done = 0;
  logic done_q = 1'b0;
  always @(posedge clk) begin
    if (done === 1'b1) done_pulses++;
    if (done === 1'b1 && done_q === 1'b1) wide_done++;
    done_q <= done;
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
                         input real factor = 1.0, input real stop_at = 0.0, input bit dead = 1'b0,
                         input bit high_arm = 1'b0);
    osc_period_ns = period_ns;
    high_frac     = frac;
    jump_at_ns    = jump_at;
    jump_factor   = factor;
    stop_at_ns    = stop_at;
    osc_dead      = dead;
    high_at_arm   = high_arm;
  endtask

  task automatic pulse_start(input bit l64);
    @(negedge clk);
    len64 = l64;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    len64 = ~l64;  // len64 is sampled at start only
  endtask

  // One conversion of the oscillator as set; it must end without err, code within 1 LSB.
  task automatic passing(input string name, input bit l64);
    bit came;
    real expect_code;
    int n = l64 ? 64 : 4;
    pulse_start(l64);
    wait_done(MAX_CLKS, came);
    expect_code = counted_clocks(n);
    check(came && !err && expect_code > 0.0 && ($itor(code) - expect_code) <= 1.0
          && (expect_code - $itor(code)) <= 1.0,
          $sformatf("%s: N=%0d T=%0.1f ns code=%0d expected %0.2f err=%0b", name, n, osc_period_ns,
                    code, expect_code, err));
    check(!en_lv, $sformatf("%s: en_lv low after done", name));
    repeat (40) @(negedge clk);
  endtask

  task automatic normal(input string name, input real period_ns, input bit l64);
    set_osc(period_ns);
    passing(name, l64);
  endtask

  // One 64-period conversion that must end in an error: err, code 0, en_lv low, done pulsed.
  task automatic failing(input string name);
    bit came;
    pulse_start(1'b1);
    wait_done(MAX_CLKS, came);
    check(came && err && code == 16'd0, $sformatf("%s: done=%0b err=%0b code=%0d", name, came, err, code));
    @(negedge clk);
    check(!en_lv, $sformatf("%s: en_lv low after the error", name));
    repeat (40) @(negedge clk);
  endtask

  // Mid-count: 20 periods into a 64-period count.
  function automatic real mid(input real period_ns);
    return 640 * TCLK + 20.0 * period_ns;
  endfunction

  // The failure cases, repeated at each base period
  task automatic failure_cases(input real t);
    string at = $sformatf("at %0.0f ns", t);
    set_osc(t, .dead(1'b1));
    failing({"no oscillator ", at});
    set_osc(t, .stop_at(mid(t)));
    failing({"oscillator stops mid-count ", at});
    foreach (slow_factors[i]) begin
      real k = slow_factors[i];
      set_osc(t, .jump_at(mid(t)), .factor(k));
      failing($sformatf("%0.0fx slow mid-count %s", k, at));
      set_osc(t * (1.0 + k) / 2.0, .frac(k / (1.0 + k)));
      failing($sformatf("high half %0.0fx long %s", k, at));
      set_osc(t * (1.0 + k) / 2.0, .frac(1.0 / (1.0 + k)));
      failing($sformatf("low half %0.0fx long %s", k, at));
    end
    set_osc(t, .jump_at(mid(t)), .factor(0.1));
    failing({"10x fast mid-count ", at});
    set_osc(t, .jump_at(mid(t)), .factor(1.3));
    failing({"period 30 % long mid-count ", at});
    set_osc(t, .jump_at(mid(t)), .factor(0.7));
    failing({"period 30 % short mid-count ", at});
    set_osc(t * 2.3 / 2.0, .frac(1.3 / 2.3));
    failing({"high half 30 % long ", at});
    set_osc(t * 2.3 / 2.0, .frac(1.0 / 2.3));
    failing({"low half 30 % long ", at});
  endtask

  // Just inside the 25 % rules. At the fast period a whole clock is 4 % of a period, so the
  // case stands 5 points inside there.
  task automatic inside_cases(input real t, input real r);
    string at = $sformatf("at %0.0f ns", t);
    set_osc(t, .jump_at(mid(t)), .factor(1.0 + r));
    passing($sformatf("period %0.0f %% long mid-count %s", 100 * r, at), 1'b1);
    set_osc(t, .jump_at(mid(t)), .factor(1.0 - r));
    passing($sformatf("period %0.0f %% short mid-count %s", 100 * r, at), 1'b1);
    set_osc(t * (2.0 + r) / 2.0, .frac((1.0 + r) / (2.0 + r)));
    passing($sformatf("high half %0.0f %% long %s", 100 * r, at), 1'b1);
    set_osc(t * (2.0 + r) / 2.0, .frac(1.0 / (2.0 + r)));
    passing($sformatf("low half %0.0f %% long %s", 100 * r, at), 1'b1);
    set_osc(t * (2.0 + r) / 2.0, .frac(1.0 / (2.0 + r)));
    passing($sformatf("low half %0.0f %% long, 4 periods %s", 100 * r, at), 1'b0);
  endtask

  // THE CASES
  initial begin
    bit came;
    int pulses_before;
    realtime t_rst;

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
    normal("tt 4 periods", T_TYP, 1'b0);
    normal("tt 64 periods", T_TYP, 1'b1);
    normal("fast 4 periods", T_FAST, 1'b0);
    normal("fast 64 periods", T_FAST, 1'b1);
    normal("slow 4 periods", T_SLOW, 1'b0);
    normal("slow 64 periods", T_SLOW, 1'b1);
    normal("slow mismatched part 64 periods", 7980.0, 1'b1);
    normal("odd period 4", 1234.567, 1'b0);
    check(code != 16'hFFFF, "code holds the last conversion between conversions");

    // A uniformly slow oscillator is a colder part to the control: it must count it right.
    foreach (slow_factors[i])
      normal($sformatf("uniformly %0.0fx slow at %0.0f ns reads colder", slow_factors[i], T_FAST),
             slow_factors[i] * T_FAST, 1'b1);

    // FAILURE CASES
    failure_cases(T_FAST);
    set_osc(T_FAST / 10.0);
    failing("10x fast at 850 ns");
    failure_cases(T_SLOW);
    set_osc(T_SLOW * 10.0);
    failing("10x slow at 6400 ns");
    normal("good conversion after an error", T_TYP, 1'b0);

    // JUST INSIDE THE RULES
    inside_cases(T_FAST, 0.20);
    inside_cases(T_TYP, 0.23);
    inside_cases(T_SLOW, 0.24);

    // osc_lv high at ARM: the level must not count as an edge
    set_osc(2600.0, .high_arm(1'b1));
    passing("osc_lv high at ARM", 1'b0);

    // start while busy: ignored, the running conversion keeps its length
    set_osc(2600.0);
    pulse_start(1'b0);
    repeat (900) @(negedge clk);  // in ARM or COUNT
    len64 = 1'b1;
    start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;
    pulses_before = done_pulses;
    wait_done(MAX_CLKS, came);
    check(came && !err && ($itor(code) - 4 * 2600.0 / TCLK) <= 1.0 && (4 * 2600.0 / TCLK - $itor(code)) <= 1.0,
          $sformatf("start while busy ignored: code=%0d expected %0.2f", code, 4 * 2600.0 / TCLK));
    repeat (60) @(negedge clk);
    check(!en_lv && !busy && done_pulses == pulses_before + 1, "start while busy: no second conversion");

    // start held high: back-to-back conversions, each right, en_lv low >= 32 clocks between
    set_osc(T_FAST);
    @(negedge clk);
    len64 = 1'b0;
    start = 1'b1;
    for (int k = 0; k < 3; k++) begin
      wait_done(MAX_CLKS, came);
      check(came && !err && ($itor(code) - 4 * T_FAST / TCLK) <= 1.0 && (4 * T_FAST / TCLK - $itor(code)) <= 1.0,
            $sformatf("start held high, conversion %0d: code=%0d", k, code));
    end
    @(negedge clk) start = 1'b0;
    repeat (60) @(negedge clk);

    // rst_n mid-count: en_lv drops at once; code reads coldest until the next done
    set_osc(2600.0);
    pulse_start(1'b1);
    repeat (640 + 400) @(negedge clk);  // in COUNT
    check(en_lv && busy, "rst_n mid-count: the conversion is running");
    #7.0;
    t_rst = $realtime;
    rst_n = 1'b0;
    #0.1;
    check(!en_lv, "rst_n mid-count: en_lv low at once, before any clock edge");
    #(3 * TCLK);
    check(code == 16'hFFFF && !err && !done, $sformatf("rst_n mid-count: code=%h err=%0b", code, err));
    @(negedge clk) rst_n = 1'b1;
    len64 = 1'b1;
    start = 1'b1;  // start waiting at release: en_lv must still stay low for 32 clocks
    @(posedge en_lv);
    check(($realtime - t_rst) >= 32 * TCLK, $sformatf("after reset, en_lv low for %0.1f ns", $realtime - t_rst));
    @(negedge clk) start = 1'b0;
    wait_done(MAX_CLKS, came);
    check(came && !err && ($itor(code) - 64 * 2600.0 / TCLK) <= 1.0 && (64 * 2600.0 / TCLK - $itor(code)) <= 1.0,
          $sformatf("conversion after reset: code=%0d expected %0.2f", code, 64 * 2600.0 / TCLK));
    repeat (60) @(negedge clk);

    check(short_off == 0, $sformatf("en_lv low >= 32 clocks between conversions (%0d short)", short_off));
    check(wide_done == 0, $sformatf("done one clock wide (%0d wide)", wide_done));
    check(unknown == 0, $sformatf("no unknown output during or after reset (%0d seen)", unknown));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung bench is a failure, bounded by a count of clocks
  initial begin
    repeat (4_000_000) @(posedge clk);
    $display("FAIL bench did not finish within 4,000,000 clocks");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

`default_nettype wire
