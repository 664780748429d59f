// tp_ctrl_cosim: tp_ctrl for ngspice's d_cosim (Icarus, simulation="ivlng"). One input vector
// and one output vector (kit notes). d_cosim hands a vector over leftmost bit first, so both
// are declared ascending and index 0 is the first node in the instance's port list:
//   din[0:4]   = clk, rst_n, start, len64, osc_lv
//   dout[0:20] = code[0] .. code[15], en_lv, done, busy, err, counting
// counting (the control is in COUNT) is a bench probe, so the conv4 post can find the four
// periods that were counted on the analog waveform.
`timescale 1ns / 1ps
`default_nettype none

module tp_ctrl_cosim (
    input  wire [0:4]  din,
    output wire [0:20] dout
);
  wire logic        en_lv, done, busy, err;
  wire logic [15:0] code;

  tp_ctrl u_ctrl (
      .clk(din[0]), .rst_n(din[1]), .start(din[2]), .len64(din[3]), .osc_lv(din[4]),
      .en_lv, .code, .done, .busy, .err
  );

  for (genvar k = 0; k < 16; k++) begin : g_code
    assign dout[k] = code[k];
  end
  assign dout[16] = en_lv;
  assign dout[17] = done;
  assign dout[18] = busy;
  assign dout[19] = err;
  assign dout[20] = (u_ctrl.state == u_ctrl.S_COUNT);
endmodule

`default_nettype wire
