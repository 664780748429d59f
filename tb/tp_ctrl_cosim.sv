// tp_ctrl for ngspice's d_cosim (Icarus), with one input vector and one output vector.
`timescale 1ns / 1ps
`default_nettype none

// d_cosim hands a vector over leftmost bit first, so both are ascending and index 0 is the
// first node in the instance's port list.
module tp_ctrl_cosim (
    input  wire [0:4]  din,   // clk, rst_n, start, len64, osc_lv
    output wire [0:20] dout   // code[0] .. code[15], en_lv, done, busy, err, counting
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

  // Bench probe: the conv4 post finds the counted periods on the analog waveform by it.
  assign dout[20] = (u_ctrl.state == u_ctrl.S_COUNT);
endmodule

`default_nettype wire
