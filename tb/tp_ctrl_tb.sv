// tp_ctrl_tb: bench of the conversion control, with a behavioural oscillator in place of the
// sensor. Each case prints PASS or FAIL with its reason; the last line is the figure
// "failures = N" that the logic row of the sign-off reads. Icarus: iverilog -g2012.
//
// Cases (design review DR-7; second review, cases 2 and 4): normal 4 and 64 periods at the
// three corners' periods (code within 1 LSB of N T / Tclk); no oscillator; oscillator stopping
// mid-count; 10x fast; 10x slow; osc_lv high at ARM; start held high; start while busy;
// rst_n mid-count; code before the first done. A monitor checks throughout that en_lv stays low
// for at least 32 clocks between conversions and after a reset, and that done is one clock wide.
`timescale 1ns / 1ps
`default_nettype none

module tp_ctrl_tb;

  localparam real TCLK = 31.25;  // 32 MHz

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, len64 = 1'b0;
  logic osc_lv = 1'b0;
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

  // ---- behavioural oscillator ------------------------------------------------------------
  // Starts osc_start_ns after en_lv rises, with a rising edge half a period later; stops after
  // stop_after rising edges (0: never); osc_dead: never starts; high_at_arm: osc_lv is high from
  // 100 clocks before ARM until 10 clocks into it, then oscillates (its first
  // rising edge 52 clocks into ARM, far from one period, so a false edge at ARM shows in the code).
  real osc_period_ns = 2600.0;
  real osc_start_ns  = 5000.0;
  int  stop_after    = 0;
  bit  osc_dead      = 1'b0;
  bit  high_at_arm   = 1'b0;
  int  osc_gen       = 0;  // bumps at every en_lv edge, so a stale oscillator process stops

  always @(en_lv) begin
    osc_gen++;
    osc_lv = 1'b0;
    if (en_lv && !osc_dead) fork run_osc(osc_gen); join_none
  end

  task automatic run_osc(input int gen);
    int rises = 0;
    if (high_at_arm) begin
      #((640 - 100) * TCLK);
      if (gen != osc_gen) return;
      osc_lv = 1'b1;
      #(110 * TCLK);
      if (gen != osc_gen) return;
      osc_lv = 1'b0;
    end else begin
      #(osc_start_ns);
      if (gen != osc_gen) return;
    end
    forever begin
      #(osc_period_ns / 2.0);
      if (gen != osc_gen) return;
      if (stop_after != 0 && rises >= stop_after) return;
      osc_lv = 1'b1;
      rises++;
      #(osc_period_ns / 2.0);
      if (gen != osc_gen) return;
      osc_lv = 1'b0;
    end
  endtask

  // ---- monitors --------------------------------------------------------------------------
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
    if (done) done_pulses++;
    if (done && done_q) wide_done++;
    done_q <= done;
  end

  // ---- helpers ---------------------------------------------------------------------------
  task automatic reset_dut();
    rst_n = 1'b0;
    start = 1'b0;
    #(5 * TCLK);
    @(negedge clk) rst_n = 1'b1;
    repeat (40) @(negedge clk);  // past the off-time after reset
  endtask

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

  task automatic set_osc(input real period_ns, input int stop, input bit dead, input bit high_arm);
    osc_period_ns = period_ns;
    stop_after    = stop;
    osc_dead      = dead;
    high_at_arm   = high_arm;
  endtask

  // One conversion started by a one-clock start pulse; checks code against N T / Tclk.
  task automatic normal(input string name, input real period_ns, input bit l64);
    bit came;
    real expect_code;
    int n;
    n = l64 ? 64 : 4;
    set_osc(period_ns, 0, 1'b0, 1'b0);
    @(negedge clk);
    len64 = l64;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    len64 = ~l64;  // len64 is sampled at start only
    wait_done(640 + 500 + 65 * 420, came);
    expect_code = n * period_ns / TCLK;
    check(came && !err && ($itor(code) - expect_code) <= 1.0 && (expect_code - $itor(code)) <= 1.0,
          $sformatf("%s: N=%0d T=%0.1f ns code=%0d expected %0.2f err=%0b", name, n, period_ns, code,
                    expect_code, err));
    check(!en_lv, $sformatf("%s: en_lv low after done", name));
    repeat (40) @(negedge clk);
  endtask

  // One conversion that must end in an error: err = 1, code = 0, en_lv low, done pulsed.
  task automatic failing(input string name, input real period_ns, input int stop, input bit dead);
    bit came;
    set_osc(period_ns, stop, dead, 1'b0);
    @(negedge clk);
    len64 = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_done(640 + 500 + 65 * 420, came);
    check(came && err && code == 16'd0, $sformatf("%s: done=%0b err=%0b code=%0d", name, came, err, code));
    @(negedge clk);
    check(!en_lv, $sformatf("%s: en_lv low after the error", name));
    repeat (40) @(negedge clk);
  endtask

  // ---- the cases -------------------------------------------------------------------------
  initial begin
    bit came;
    int pulses_before;
    realtime t_rst;

    // code before the first done (second review, case 4): reads coldest, not hottest.
    #(3 * TCLK);
    check(code == 16'hFFFF && !en_lv && !done, $sformatf("in reset: code=%h en_lv=%0b", code, en_lv));
    reset_dut();
    check(code == 16'hFFFF && !err && !busy, $sformatf("after reset, before any conversion: code=%h err=%0b busy=%0b", code, err, busy));

    // normal conversions at the corners' periods
    normal("tt 4 periods", 2600.0, 1'b0);
    normal("tt 64 periods", 2600.0, 1'b1);
    normal("fast 4 periods", 850.0, 1'b0);
    normal("fast 64 periods", 850.0, 1'b1);
    normal("slow 4 periods", 6200.0, 1'b0);
    normal("slow 64 periods", 6200.0, 1'b1);
    normal("odd period 4", 1234.567, 1'b0);
    check(code != 16'hFFFF, "code holds the last conversion between conversions");

    // failure cases (DR-7)
    failing("no oscillator", 2600.0, 0, 1'b1);
    failing("oscillator stops mid-count", 2600.0, 10, 1'b0);
    failing("10x fast", 260.0, 0, 1'b0);
    failing("10x slow", 26000.0, 0, 1'b0);
    // the next good conversion clears err
    normal("good conversion after an error", 2600.0, 1'b0);

    // osc_lv high at ARM: the level must not count as an edge
    set_osc(2600.0, 0, 1'b0, 1'b1);
    @(negedge clk);
    len64 = 1'b0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_done(640 + 500 + 5 * 420, came);
    check(came && !err && ($itor(code) - 4 * 2600.0 / TCLK) <= 1.0 && (4 * 2600.0 / TCLK - $itor(code)) <= 1.0,
          $sformatf("osc_lv high at ARM: code=%0d expected %0.2f err=%0b", code, 4 * 2600.0 / TCLK, err));
    repeat (40) @(negedge clk);

    // start while busy: ignored, the running conversion keeps its length
    set_osc(2600.0, 0, 1'b0, 1'b0);
    @(negedge clk);
    len64 = 1'b0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (900) @(negedge clk);  // in ARM or COUNT
    len64 = 1'b1;
    start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;
    pulses_before = done_pulses;
    wait_done(640 + 500 + 65 * 420, came);
    check(came && !err && ($itor(code) - 4 * 2600.0 / TCLK) <= 1.0 && (4 * 2600.0 / TCLK - $itor(code)) <= 1.0,
          $sformatf("start while busy ignored: code=%0d expected %0.2f", code, 4 * 2600.0 / TCLK));
    repeat (60) @(negedge clk);
    check(!en_lv && !busy && done_pulses == pulses_before + 1, "start while busy: no second conversion");

    // start held high: back-to-back conversions, each right, en_lv low >= 32 clocks between
    set_osc(850.0, 0, 1'b0, 1'b0);
    @(negedge clk);
    len64 = 1'b0;
    start = 1'b1;
    for (int k = 0; k < 3; k++) begin
      wait_done(640 + 500 + 5 * 420, came);
      check(came && !err && ($itor(code) - 4 * 850.0 / TCLK) <= 1.0 && (4 * 850.0 / TCLK - $itor(code)) <= 1.0,
            $sformatf("start held high, conversion %0d: code=%0d", k, code));
    end
    @(negedge clk) start = 1'b0;
    repeat (60) @(negedge clk);

    // rst_n mid-count: en_lv drops at once; code reads coldest until the next done
    set_osc(2600.0, 0, 1'b0, 1'b0);
    @(negedge clk);
    len64 = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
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
    start = 1'b1;  // start waiting at release: en_lv must still stay low for 32 clocks
    @(posedge en_lv);
    check(($realtime - t_rst) >= 32 * TCLK, $sformatf("after reset, en_lv low for %0.1f ns", $realtime - t_rst));
    @(negedge clk) start = 1'b0;
    wait_done(640 + 500 + 65 * 420, came);
    check(came && !err && ($itor(code) - 64 * 2600.0 / TCLK) <= 1.0 && (64 * 2600.0 / TCLK - $itor(code)) <= 1.0,
          $sformatf("conversion after reset: code=%0d expected %0.2f", code, 64 * 2600.0 / TCLK));
    repeat (60) @(negedge clk);

    check(short_off == 0, $sformatf("en_lv low >= 32 clocks between conversions (%0d short)", short_off));
    check(wide_done == 0, $sformatf("done one clock wide (%0d wide)", wide_done));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung bench is a failure, bounded by a count of clocks
  initial begin
    repeat (2_000_000) @(posedge clk);
    $display("FAIL bench did not finish within 2,000,000 clocks");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

`default_nettype wire
