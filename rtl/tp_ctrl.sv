// Conversion control of tareperiod: counts a 32 MHz clock over 4 or 64 oscillator periods.
`timescale 1ns / 1ps
`default_nettype none

module tp_ctrl #(
    parameter int unsigned SETTLE_CLKS = 640,  // 20 us: start-up budget 16 us at slow
    parameter int unsigned MIN_PERIOD  = 13,   // under half the fastest period (0.94 us = 30 clocks)
    parameter int unsigned MAX_PERIOD  = 420,  // near twice the slowest period (6.8 us = 218 clocks)
    parameter int unsigned OFF_CLKS    = 32    // least en_lv low time, 1 us
) (
    input  wire logic        clk,     // 32 MHz
    input  wire logic        rst_n,   // asynchronous assertion, synchronous release
    input  wire logic        start,   // level, taken while busy is low
    input  wire logic        len64,   // 1: 64 periods, 0: 4 periods; sampled at start
    input  wire logic        osc_lv,  // oscillator, asynchronous to clk
    output logic             en_lv,   // sensor enable
    output logic [15:0]      code,    // clocks over N periods, held until the next done; 16'hFFFF after reset, 0 on err
    output logic             done,    // one-clock pulse at the end of every conversion
    output logic             busy,    // a start now would be ignored
    output logic             err      // the last conversion failed; cleared by the next start
);

  typedef enum logic [2:0] {
    S_OFF    = 3'd0,  // en_lv held low for OFF_CLKS clocks
    S_IDLE   = 3'd1,
    S_SETTLE = 3'd2,
    S_ARM    = 3'd3,
    S_COUNT  = 3'd4
  } state_t;

  // RESET SYNCHRONISER
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire logic rst_i_n = rst_sync[1];

  // OSCILLATOR SYNCHRONISER AND EDGES
  // The edge detector samples from reset on, so an osc_lv already high at ARM is no edge.
  logic [1:0] osc_sync;
  logic       osc_prev;
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      osc_sync <= 2'b00;
      osc_prev <= 1'b0;
    end else begin
      osc_sync <= {osc_sync[0], osc_lv};
      osc_prev <= osc_sync[1];
    end
  wire logic rise = osc_sync[1] && !osc_prev;
  wire logic fall = !osc_sync[1] && osc_prev;

  state_t      state;
  logic [9:0]  timer;     // SETTLE and OFF clocks; in ARM and COUNT, clocks since the last rise
  logic [9:0]  high;      // clocks from the last rise to the fall after it
  logic [9:0]  first;     // the first counted period
  logic [15:0] count;     // clocks since the ARM edge
  logic [6:0]  edges;     // rising edges counted in COUNT
  logic        long_run;  // len64 sampled at start

  wire logic [6:0] n_last = long_run ? 7'd64 : 7'd4;
  wire logic [9:0] period = timer + 10'd1;  // clocks since the last rise, this one included
  wire logic [9:0] low    = period - high;

  // PERIOD SHAPE
  // err is set when the longer half of a period exceeds the shorter by more than a quarter of
  // the shorter plus one clock, or when a period differs from the first counted period by more
  // than a quarter of it plus half a clock. The clocks allow for the count's quantisation. A
  // weak source or sink, a relaxing core or a lost edge trips these; an oscillator uniformly
  // slow or fast from the start reads as a colder or hotter part, bounded only by the period
  // window MIN_PERIOD..MAX_PERIOD.
  wire logic [9:0] half_long  = (high > low) ? high : low;
  wire logic [9:0] half_short = (high > low) ? low : high;
  wire logic [9:0] jump       = (period > first) ? period - first : first - period;
  wire logic       bad_halves = {2'b00, half_long} * 12'd4 > {2'b00, half_short} * 12'd5 + 12'd4;
  wire logic       bad_jump   = (edges != 7'd0) && ({2'b00, jump} * 12'd4 > {2'b00, first} + 12'd2);

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      state    <= S_OFF;
      timer    <= '0;
      high     <= '0;
      first    <= '0;
      count    <= '0;
      edges    <= '0;
      long_run <= 1'b0;
      en_lv    <= 1'b0;
      code     <= 16'hFFFF;
      done     <= 1'b0;
      err      <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        S_OFF: begin
          if (timer >= 10'(OFF_CLKS - 1)) begin
            state <= S_IDLE;
            timer <= '0;
          end else begin
            timer <= timer + 10'd1;
          end
        end

        S_IDLE: begin
          if (start) begin
            long_run <= len64;
            err      <= 1'b0;
            en_lv    <= 1'b1;
            timer    <= '0;
            state    <= S_SETTLE;
          end
        end

        S_SETTLE: begin
          if (timer >= 10'(SETTLE_CLKS - 1)) begin
            timer <= '0;
            state <= S_ARM;
          end else begin
            timer <= timer + 10'd1;
          end
        end

        S_ARM: begin
          if (rise) begin
            timer <= '0;
            count <= '0;
            edges <= '0;
            state <= S_COUNT;
          end else if (period >= 10'(MAX_PERIOD)) begin
            fail();
          end else begin
            timer <= timer + 10'd1;
          end
        end

        S_COUNT: begin
          count <= count + 16'd1;
          if (fall) high <= period;
          if (rise) begin
            if (period < 10'(MIN_PERIOD) || bad_halves || bad_jump) begin
              fail();
            end else if (edges + 7'd1 == n_last) begin
              code  <= count + 16'd1;
              done  <= 1'b1;
              en_lv <= 1'b0;
              timer <= '0;
              state <= S_OFF;
            end else begin
              if (edges == 7'd0) first <= period;
              edges <= edges + 7'd1;
              timer <= '0;
            end
          end else if (period >= 10'(MAX_PERIOD)) begin
            fail();
          end else begin
            timer <= timer + 10'd1;
          end
        end

        default: fail();
      endcase
    end

  // ERROR END
  // code 0 reads hottest, so a shutdown that ignores err still trips.
  task automatic fail();
    code  <= 16'h0000;
    err   <= 1'b1;
    done  <= 1'b1;
    en_lv <= 1'b0;
    timer <= '0;
    state <= S_OFF;
  endtask

  assign busy = (state != S_IDLE);

endmodule

`default_nettype wire
