// Real-number model of the tareperiod oscillator.
`timescale 1ns / 1fs
`default_nettype none

module tareperiod_model (
    input  logic en,
    output logic osc,
    input  real  vdd,
    input  real  temp_c,
    output real  i0,
    output real  idd
);

  localparam real K_B  = 1.380649e-23;
  localparam real Q_E  = 1.602176634e-19;
  localparam real T0C  = 273.15;
  localparam real THN  = 300.15;
  localparam real VDD_MIN = 3.0;
  localparam real VDD_MAX = 3.6;

  // PARAMETERS (SI units, from load)
  real R0, TC1, TC2, VOS;                      // resistor and offset
  real KSRC0, KSRC1, KSRC2, KSNK0, KSNK1, KSNK2; // source and sink ratios
  real IS0, XIS, EA, NF;                       // npn saturation current
  real CR0, CR1, CF0, CF1;                     // vc capacitance
  real TDR0, TDR1, TDR2, TDF0, TDF1, TDF2;     // comparator to reversal
  real QR0, QR1, QR2, QF0, QF1, QF2;           // steering edge charge
  real TCORE0, TCORE1, TCORE2;                 // core settled
  real TF0, TF1, TF2, DVF0, DVF1, DVF2;        // first charge
  real KB0, KB1;                               // first-charge boost
  real IDDK, IDD0, QDD, IOFF;                  // supply current

  string NAMES[45] = '{
      "R0", "TC1", "TC2", "VOS", "KSRC0", "KSRC1", "KSRC2", "KSNK0", "KSNK1", "KSNK2",
      "IS0", "XIS", "EA", "NF", "CR0", "CR1", "CF0", "CF1",
      "TDR0", "TDR1", "TDR2", "TDF0", "TDF1", "TDF2", "QR0", "QR1", "QR2", "QF0", "QF1", "QF2",
      "TCORE0", "TCORE1", "TCORE2", "TF0", "TF1", "TF2", "DVF0", "DVF1", "DVF2", "KB0", "KB1", "IDDK", "IDD0", "QDD", "IOFF"};
  bit loaded = 1'b0;
  string tok[$], got[$];  // static: Icarus faults on automatic queues

  // EQUATIONS (tc in C, results in SI units)
  function automatic real d(real tc);      return tc - 27.0;                                endfunction
  function automatic real theta(real tc);  return tc + T0C;                                 endfunction
  function automatic real ut(real tc);     return K_B * theta(tc) / Q_E;                    endfunction
  function automatic real r(real tc);      return R0 * (1.0 + TC1 * d(tc) + TC2 * d(tc) ** 2); endfunction

  // PTAT core
  function automatic real iptat(real tc);  return (ut(tc) * $ln(20.0) + VOS) / r(tc);       endfunction

  // source and sink
  function automatic real isrc(real tc);   return iptat(tc) * (KSRC0 + KSRC1 * d(tc) + KSRC2 * d(tc) ** 2); endfunction
  function automatic real isnk(real tc);   return iptat(tc) * (KSNK0 + KSNK1 * d(tc) + KSNK2 * d(tc) ** 2); endfunction

  // Vbe law at PTAT bias
  function automatic real is_npn(real tc);
    return IS0 * (theta(tc) / THN) ** (XIS / NF) * $exp(-EA * (1.0 - theta(tc) / THN) / (NF * ut(tc)));
  endfunction
  function automatic real vsw(real tc);    return NF * ut(tc) * $ln(iptat(tc) / is_npn(tc)); endfunction


  // vc capacitance
  function automatic real ceff_r(real tc); return CR0 + CR1 * d(tc);                        endfunction
  function automatic real ceff_f(real tc); return CF0 + CF1 * d(tc);                        endfunction

  // comparator to reversal
  function automatic real td_r(real tc);   return TDR0 + TDR1 * d(tc) + TDR2 * d(tc) ** 2;  endfunction
  function automatic real td_f(real tc);   return TDF0 + TDF1 * d(tc) + TDF2 * d(tc) ** 2;  endfunction

  // steering edge charge
  function automatic real q_r(real tc);    return QR0 + QR1 * d(tc) + QR2 * d(tc) ** 2;     endfunction
  function automatic real q_f(real tc);    return QF0 + QF1 * d(tc) + QF2 * d(tc) ** 2;     endfunction

  // excess charge per edge
  function automatic real e_r(real tc);    return (isrc(tc) + isnk(tc)) * td_r(tc) + q_r(tc); endfunction
  function automatic real e_f(real tc);    return (isrc(tc) + isnk(tc)) * td_f(tc) + q_f(tc); endfunction

  // half periods
  function automatic real t_hi(real tc);   return (ceff_r(tc) * vsw(tc) + e_f(tc)) / isrc(tc); endfunction
  function automatic real t_lo(real tc);   return (ceff_f(tc) * vsw(tc) + e_r(tc)) / isnk(tc); endfunction
  function automatic real period(real tc); return t_hi(tc) + t_lo(tc);                      endfunction

  // period terms: ramp, delay, edge charge
  function automatic real t_main(real tc);
    return ceff_r(tc) * vsw(tc) / isrc(tc) + ceff_f(tc) * vsw(tc) / isnk(tc);
  endfunction
  function automatic real t_delay(real tc);
    return (isrc(tc) + isnk(tc)) * (td_r(tc) / isnk(tc) + td_f(tc) / isrc(tc));
  endfunction
  function automatic real t_charge(real tc); return q_r(tc) / isnk(tc) + q_f(tc) / isrc(tc); endfunction

  // start-up
  // I0 within 10 %
  function automatic real t_core(real tc); return TCORE0 + TCORE1 * d(tc) + TCORE2 * d(tc) ** 2; endfunction
  // first charge: vc from 0 V with source and boost, while the core and vh start
  function automatic real t_first(real tc); return TF0 + TF1 * d(tc) + TF2 * d(tc) ** 2;    endfunction
  // first trip DVF short of VH: a shorter first low phase, or, below VL, none and a longer
  // second high phase, the boost still on
  function automatic real dv_first(real tc); return DVF0 + DVF1 * d(tc) + DVF2 * d(tc) ** 2; endfunction
  function automatic real t_lo_first(real tc);
    real above_vl = vsw(tc) - dv_first(tc);
    return (ceff_f(tc) * (above_vl > 0.0 ? above_vl : 0.0) + e_r(tc)) / isnk(tc);
  endfunction
  function automatic real iboost(real tc); return iptat(tc) * (KB0 + KB1 * d(tc));          endfunction
  function automatic real t_hi_second(real tc);
    real below_vl = dv_first(tc) - vsw(tc);
    if (below_vl <= 0.0) return t_hi(tc);
    return (ceff_r(tc) * (vsw(tc) + below_vl) + e_f(tc)) / (isrc(tc) + iboost(tc));
  endfunction

  // supply current: enabled, then with the edges
  function automatic real idd_dc(real tc);  return IDDK * iptat(tc) + IDD0;                 endfunction
  function automatic real idd_run(real tc); return idd_dc(tc) + QDD / period(tc);           endfunction

  // PARAMETER FILE
  function automatic bit is_digit(byte c); return c >= "0" && c <= "9"; endfunction
  function automatic bit is_space(byte c); return c == " " || c == "\t" || c == "\r" || c == "\n"; endfunction

  // [+-] digits [. digits] [e [+-] digits], at least one digit before the exponent
  function automatic bit is_number(string s);
    int i = 0, n = s.len(), mant = 0, ex = 0;
    if (i < n && (s[i] == "+" || s[i] == "-")) i++;
    while (i < n && is_digit(s[i])) begin i++; mant++; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && is_digit(s[i])) begin i++; mant++; end
    end
    if (mant == 0) return 1'b0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      while (i < n && is_digit(s[i])) begin i++; ex++; end
      if (ex == 0) return 1'b0;
    end
    return i == n;
  endfunction

  task automatic put(string name, real v);
    if      (name == "R0")     R0 = v;
    else if (name == "TC1")    TC1 = v;
    else if (name == "TC2")    TC2 = v;
    else if (name == "VOS")    VOS = v;
    else if (name == "KSRC0")  KSRC0 = v;
    else if (name == "KSRC1")  KSRC1 = v;
    else if (name == "KSRC2")  KSRC2 = v;
    else if (name == "KSNK0")  KSNK0 = v;
    else if (name == "KSNK1")  KSNK1 = v;
    else if (name == "KSNK2")  KSNK2 = v;
    else if (name == "IS0")    IS0 = v;
    else if (name == "XIS")    XIS = v;
    else if (name == "EA")     EA = v;
    else if (name == "NF")     NF = v;
    else if (name == "CR0")    CR0 = v;
    else if (name == "CR1")    CR1 = v;
    else if (name == "CF0")    CF0 = v;
    else if (name == "CF1")    CF1 = v;
    else if (name == "TDR0")   TDR0 = v;
    else if (name == "TDR1")   TDR1 = v;
    else if (name == "TDR2")   TDR2 = v;
    else if (name == "TDF0")   TDF0 = v;
    else if (name == "TDF1")   TDF1 = v;
    else if (name == "TDF2")   TDF2 = v;
    else if (name == "QR0")    QR0 = v;
    else if (name == "QR1")    QR1 = v;
    else if (name == "QR2")    QR2 = v;
    else if (name == "QF0")    QF0 = v;
    else if (name == "QF1")    QF1 = v;
    else if (name == "QF2")    QF2 = v;
    else if (name == "TCORE0") TCORE0 = v;
    else if (name == "TCORE1") TCORE1 = v;
    else if (name == "TCORE2") TCORE2 = v;
    else if (name == "TF0")    TF0 = v;
    else if (name == "TF1")    TF1 = v;
    else if (name == "TF2")    TF2 = v;
    else if (name == "DVF0")   DVF0 = v;
    else if (name == "DVF1")   DVF1 = v;
    else if (name == "DVF2")   DVF2 = v;
    else if (name == "KB0")    KB0 = v;
    else if (name == "KB1")    KB1 = v;
    else if (name == "IDDK")   IDDK = v;
    else if (name == "IDD0")   IDD0 = v;
    else if (name == "QDD")    QDD = v;
    else if (name == "IOFF")   IOFF = v;
    else $fatal(1, "tareperiod_model: no variable for parameter %s", name);
  endtask

  // words before a '#' into tok
  task automatic split(string line);
    int start = -1;
    tok.delete();
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == "#" || is_space(line[i])) begin
        if (start >= 0) tok.push_back(line.substr(start, i - 1));
        start = -1;
        if (i < line.len() && line[i] == "#") break;
      end else if (start < 0) start = i;
    end
  endtask

  task automatic load(string file);
    int fd, lineno = 0;
    string line, name;
    real v;
    bit known;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "tareperiod_model: cannot open parameter file '%s'", file);
    got.delete();
    while ($fgets(line, fd) > 0) begin
      lineno++;
      split(line);
      if (tok.size() == 0) continue;
      if (tok.size() != 2 || !is_number(tok[1]))
        $fatal(1, "tareperiod_model: %s:%0d: not 'NAME VALUE': %s", file, lineno, line);
      name = tok[0];
      v = tok[1].atoreal();
      if (v != v || v > 1.0e300 || v < -1.0e300)
        $fatal(1, "tareperiod_model: %s:%0d: %s is not a finite number", file, lineno, tok[1]);
      known = 1'b0;
      foreach (NAMES[k]) if (NAMES[k] == name) known = 1'b1;
      if (!known) $fatal(1, "tareperiod_model: %s:%0d: unknown parameter %s", file, lineno, name);
      foreach (got[k]) if (got[k] == name)
        $fatal(1, "tareperiod_model: %s:%0d: parameter %s given twice", file, lineno, name);
      got.push_back(name);
      put(name, v);
    end
    $fclose(fd);
    foreach (NAMES[k]) begin
      known = 1'b0;
      foreach (got[j]) if (got[j] == NAMES[k]) known = 1'b1;
      if (!known) $fatal(1, "tareperiod_model: %s: parameter %s missing", file, NAMES[k]);
    end
    loaded = 1'b1;
    if (en !== 1'b1) idd = IOFF;
  endtask

  // BEHAVIOUR
  bit vdd_bad = 1'b0;
  real tc;  // temperature of the half period under way

  // an edge: temp_c and vdd read
  task automatic edge_to(logic level);
    tc = temp_c;
    if (theta(tc) <= 0.0) $fatal(1, "tareperiod_model: temp_c = %g C is below 0 K", tc);
    if (vdd < VDD_MIN || vdd > VDD_MAX) begin
      if (!vdd_bad) $display("tareperiod_model: vdd = %g V is outside %g..%g V at %t: osc is x",
                             vdd, VDD_MIN, VDD_MAX, $realtime);
      vdd_bad = 1'b1;
      osc = 1'bx;
    end else begin
      vdd_bad = 1'b0;
      osc = level;
    end
  endtask

  task automatic wait_s(real t, string what);
    if (!(t > 0.0)) $fatal(1, "tareperiod_model: %s = %g s at %g C is not positive", what, t, tc);
    #(t * 1.0e9);
  endtask

  initial begin
    osc = 1'b0;
    i0  = 0.0;
    idd = 0.0;
  end

  always @(en) if (en !== 1'b1) begin
    disable running;
    disable core;
    osc = 1'b0;
    i0  = 0.0;
    idd = IOFF;
  end

  always @(posedge en) if (en === 1'b1) begin : core
    i0 = 0.0;
    wait_s(t_core(temp_c), "t_core");
    i0 = iptat(temp_c);
  end

  always @(posedge en) if (en === 1'b1) begin : running
    if (!loaded) $fatal(1, "tareperiod_model: en rose before load()");
    // first high phase: the comparator wakes charging
    edge_to(1'b1);
    idd = idd_dc(tc);
    if (!(isrc(tc) > 0.0 && isnk(tc) > 0.0))
      $fatal(1, "tareperiod_model: source or sink current not positive at %g C", tc);
    wait_s(t_first(tc), "first high phase");
    edge_to(1'b0);
    idd = idd_run(tc);
    wait_s(t_lo_first(tc), "first low phase");
    edge_to(1'b1);
    idd = idd_run(tc);
    wait_s(t_hi_second(tc), "second high phase");
    forever begin
      edge_to(1'b0);
      idd = idd_run(tc);
      wait_s(t_lo(tc), "t_lo");
      edge_to(1'b1);
      idd = idd_run(tc);
      wait_s(t_hi(tc), "t_hi");
    end
  end

endmodule

`default_nettype wire
