// tp_ctrl: conversion control of tareperiod (architecture, section 5).
//
// One conversion: start (accepted only while busy is low) samples len64 and raises en_lv;
// SETTLE waits 640 clocks (20 us at 32 MHz) for the sensor to start; ARM waits for a rising
// edge of osc_lv behind a two-flop synchroniser (the edge detector samples from reset on, so it
// is primed at ARM and a level already high is no edge); COUNT counts clocks until N = 4 or 64
// further rising edges; the code is the number of clocks over those N periods. DONE latches the
// code, drops en_lv and pulses done.
//
// Fails safe (design review DR-7): every period must lie within MIN_PERIOD..MAX_PERIOD clocks
// (half the fastest, twice the slowest period), and ARM times out after MAX_PERIOD clocks;
// otherwise the conversion ends with err = 1, code = 0 (reads hottest, so a shutdown that
// ignores err still trips) and en_lv low.
//
// en_lv stays low for at least OFF_CLKS clocks (1 us) after every conversion, error or reset
// before a start can raise it again, so the start-up injector always re-arms (second review,
// case 2). busy is high whenever a start would be ignored. code resets to 16'hFFFF (reads
// coldest: no false shutdown before the first conversion); it is valid from the first done and
// holds until the next (second review, case 4). rst_n drops en_lv at once.
`timescale 1ns / 1ps
`default_nettype none

module tp_ctrl #(
    parameter int unsigned SETTLE_CLKS = 640,  // 20 us at 32 MHz: start-up budget 16 us at slow
    parameter int unsigned MIN_PERIOD  = 13,   // half the fastest period (0.85 us = 27 clocks)
    parameter int unsigned MAX_PERIOD  = 420,  // twice the slowest period (6.2 us = 198 clocks)
    parameter int unsigned OFF_CLKS    = 32    // least en_lv low time: 1 us
) (
    input  wire logic        clk,     // 32 MHz
    input  wire logic        rst_n,   // asynchronous assertion, synchronous release
    input  wire logic        start,   // level; accepted while busy is low
    input  wire logic        len64,   // 1: 64 periods, 0: 4 periods; sampled at start
    input  wire logic        osc_lv,  // oscillator, asynchronous to clk
    output logic             en_lv,   // sensor enable, registered
    output logic [15:0]      code,    // clocks over N periods; 16'hFFFF after reset, 0 on err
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

  // Reset synchroniser: assertion reaches every register at once, release waits two clocks.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire logic rst_i_n = rst_sync[1];

  // osc_lv: two-flop synchroniser, then the edge detector's last sample.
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
  wire logic osc_s = osc_sync[1];

  state_t      state;
  logic [9:0]  timer;     // SETTLE and OFF clocks; in ARM and COUNT, clocks since the last edge
  logic [15:0] cnt;       // clocks since the ARM edge
  logic [6:0]  edges;     // rising edges counted in COUNT
  logic        n64;       // len64 sampled at start

  wire logic       rise    = osc_s && !osc_prev;
  wire logic [6:0] n_last  = n64 ? 7'd64 : 7'd4;
  wire logic [9:0] period  = timer + 10'd1;  // clocks since the last edge, this one included

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      state  <= S_OFF;
      timer  <= '0;
      cnt    <= '0;
      edges  <= '0;
      n64    <= 1'b0;
      en_lv  <= 1'b0;
      code   <= 16'hFFFF;
      done   <= 1'b0;
      err    <= 1'b0;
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
            n64   <= len64;
            err   <= 1'b0;
            en_lv <= 1'b1;
            timer <= '0;
            state <= S_SETTLE;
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
            cnt   <= '0;
            edges <= '0;
            state <= S_COUNT;
          end else if (period >= 10'(MAX_PERIOD)) begin
            fail();
          end else begin
            timer <= timer + 10'd1;
          end
        end
        S_COUNT: begin
          cnt <= cnt + 16'd1;
          if (rise) begin
            if (period < 10'(MIN_PERIOD)) begin
              fail();
            end else if (edges + 7'd1 == n_last) begin
              code  <= cnt + 16'd1;
              done  <= 1'b1;
              en_lv <= 1'b0;
              timer <= '0;
              state <= S_OFF;
            end else begin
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

  // The conversion ends with an error: code 0 reads hottest, en_lv drops, done pulses.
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
