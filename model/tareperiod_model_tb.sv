// Harness of tareperiod_model over a list of temperatures.
`timescale 1ns / 1fs
`default_nettype none

module tareperiod_model_tb;

  localparam real T_OFF_NS  = 2000.0;    // en low per temperature
  localparam real T_EDGE_NS = 100000.0;  // longest wait for a rising edge

  logic en;
  real  vdd = 3.3;
  real  temp_c = 27.0;
  wire logic osc;
  wire real  i0, idd;

  tareperiod_model dut (.en, .osc, .vdd, .temp_c, .i0, .idd);

  string params, temps, out, waves;
  int    periods = 8;

  // IDD CHARGE
  real q_acc = 0.0, idd_last = 0.0;
  realtime t_last = 0;

  always @(idd) begin
    q_acc    += idd_last * ($realtime - t_last) * 1.0e-9;
    idd_last  = idd;
    t_last    = $realtime;
  end

  function automatic real charge_now();
    return q_acc + idd_last * ($realtime - t_last) * 1.0e-9;
  endfunction

  // WAVE FILE
  int      wfd = 0;
  realtime w_t0;
  logic    w_osc;
  real     w_i0;

  function automatic real up_v(logic o);
    if (o === 1'b1) return vdd;
    if (o === 1'b0) return 0.0;
    $fatal(1, "tareperiod_model_tb: osc is %b at %t", o, $realtime);
  endfunction

  // new values 1 fs after the old, so that time rises
  task automatic wave_row(logic o, real i, real late);
    $fdisplay(wfd, " %.12e %.12e %.12e", ($realtime - w_t0) * 1.0e-9 + late, up_v(o), i);
  endtask

  always @(osc or i0) if (wfd != 0 && (osc !== w_osc || i0 != w_i0)) begin
    wave_row(w_osc, w_i0, 0.0);
    wave_row(osc, i0, 1.0e-15);
    w_osc = osc;
    w_i0  = i0;
  end

  // TEMPERATURE FILE
  real tlist[$];

  task automatic read_temps(string file);
    int fd, lineno = 0;
    string line;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "tareperiod_model_tb: cannot open temperature file '%s'", file);
    while ($fgets(line, fd) > 0) begin
      lineno++;
      dut.split(line);
      if (dut.tok.size() == 0) continue;
      if (dut.tok.size() != 1 || !dut.is_number(dut.tok[0]))
        $fatal(1, "tareperiod_model_tb: %s:%0d: not a temperature: %s", file, lineno, line);
      tlist.push_back(dut.tok[0].atoreal());
    end
    $fclose(fd);
    if (tlist.size() == 0) $fatal(1, "tareperiod_model_tb: %s holds no temperature", file);
  endtask

  task automatic next_rise(real tc);
    fork
      @(posedge osc);
      begin
        #(T_EDGE_NS);
        $fatal(1, "tareperiod_model_tb: no rising edge within 100 us at %g C", tc);
      end
    join_any
    disable fork;
    if (osc !== 1'b1) $fatal(1, "tareperiod_model_tb: osc is %b at %g C", osc, tc);
  endtask

  // RUN
  initial begin
    int      ofd;
    realtime r_first, r_last;
    real     q_first, q_last, t_per, i_mean;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "tareperiod_model_tb: +params=FILE missing");
    if (!$value$plusargs("temps=%s", temps))   $fatal(1, "tareperiod_model_tb: +temps=FILE missing");
    if (!$value$plusargs("out=%s", out))       $fatal(1, "tareperiod_model_tb: +out=FILE missing");
    if (!$value$plusargs("vdd=%f", vdd))       vdd = 3.3;
    if (!$value$plusargs("periods=%d", periods)) periods = 8;
    if (periods < 1) $fatal(1, "tareperiod_model_tb: +periods=%0d", periods);
    if (!$value$plusargs("waves=%s", waves))   waves = "";

    dut.load(params);
    read_temps(temps);
    ofd = $fopen(out, "w");
    if (ofd == 0) $fatal(1, "tareperiod_model_tb: cannot write '%s'", out);

    foreach (tlist[k]) begin
      temp_c = tlist[k];
      en = 1'b0;
      w_t0 = $realtime;
      #(T_OFF_NS / 2);
      if (waves != "") begin
        wfd = $fopen($sformatf("%s/wave_%0g.txt", waves, temp_c), "w");
        if (wfd == 0) $fatal(1, "tareperiod_model_tb: cannot write a wave file in '%s'", waves);
        $fdisplay(wfd, " time up i0");
        w_osc = osc;
        w_i0  = i0;
        $fdisplay(wfd, " %.12e %.12e %.12e", 0.0, up_v(w_osc), w_i0);
      end
      #(T_OFF_NS / 2);
      en = 1'b1;
      // start-up edge, then periods + 4
      for (int n = 0; n <= periods + 4; n++) begin
        next_rise(temp_c);
        if (n == 4) begin
          r_first = $realtime;
          q_first = charge_now();
        end
      end
      r_last = $realtime;
      q_last = charge_now();
      t_per  = (r_last - r_first) * 1.0e-9 / periods;
      i_mean = (q_last - q_first) / ((r_last - r_first) * 1.0e-9);
      $fdisplay(ofd, "%.10e %.10e %.10e %.10e %.10e %.10e", temp_c, t_per, i_mean,
                dut.t_main(temp_c), dut.t_delay(temp_c), dut.t_charge(temp_c));
      if (wfd != 0) begin
        #0;  // the writer logs the last edge first
        $fclose(wfd);
        wfd = 0;
      end
    end
    $fclose(ofd);
    $finish;
  end

endmodule

`default_nettype wire
