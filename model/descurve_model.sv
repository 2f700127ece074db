// Real-number model of descurve: VREF against temperature and supply, power-down, and the wake-up phases of the sequencer's RTL.
`timescale 1ns / 1ps
module descurve_model #(
    parameter string PARAMS = "model/params/tt.txt",  // one file a corner; +descurve_params=FILE overrides
    parameter real STEP_NS = 10.0                     // update step, well under the fastest time constant
) (
    input  real  VDD,
    input  real  TEMP_C,
    input  logic PD,
    input  logic CLK,
    input  logic RST_N,
    output real  VREF,
    output logic READY
);

  // PARAMETERS
  // Kuijk core: v0 + k1 (T - T0) + kc c(T), with c(T) = T ln(T/T0) - (T - T0) in kelvin
  real t0_c;
  real v0;
  real k1;
  real kc;
  // curvature generator: I_NL = g1 u + g2 u^2 above Tc, u = T - Tc; VREF gains R_inj(T) I_NL
  real tc_c;
  real g1;
  real g2;
  // Rinj's chain as measured, not fitted: R_inj(T) = r_inj (1 + r_inj_tc (T - T0))
  real r_inj;
  real r_inj_tc;
  // supply term
  real vdd_nom;
  real s_vdd;
  // wake and power-down
  real tau_wake;
  real e_fc;
  real tau_rf;
  real tau_pd;

  // names as vectors: Icarus compares these, not strings, in a case
  string path;
  integer fd;
  integer fields;
  string line;
  logic [8*16-1:0] name;
  real value;
  integer index;
  logic [14:0] seen;

  initial begin
    path = PARAMS;
    void'($value$plusargs("descurve_params=%s", path));
    seen = '0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "descurve_model: no parameter file %s", path);
    while ($fgets(line, fd) != 0) begin
      // comments and blank lines
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "descurve_model: unread line in %s: %s", path, line);
      case (name)
        "t0_c": begin t0_c = value; index = 0; end
        "v0": begin v0 = value; index = 1; end
        "k1": begin k1 = value; index = 2; end
        "kc": begin kc = value; index = 3; end
        "tc_c": begin tc_c = value; index = 4; end
        "g1": begin g1 = value; index = 5; end
        "g2": begin g2 = value; index = 6; end
        "r_inj": begin r_inj = value; index = 7; end
        "r_inj_tc": begin r_inj_tc = value; index = 8; end
        "vdd_nom": begin vdd_nom = value; index = 9; end
        "s_vdd": begin s_vdd = value; index = 10; end
        "tau_wake": begin tau_wake = value; index = 11; end
        "e_fc": begin e_fc = value; index = 12; end
        "tau_rf": begin tau_rf = value; index = 13; end
        "tau_pd": begin tau_pd = value; index = 14; end
        default: $fatal(1, "descurve_model: unknown parameter %0s in %s", name, path);
      endcase
      if (seen[index]) $fatal(1, "descurve_model: %0s twice in %s", name, path);
      seen[index] = 1'b1;
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "descurve_model: %s lacks parameters (found %b)", path, seen);
    if (tau_wake <= 0.0 || tau_rf <= 0.0 || tau_pd <= 0.0 || v0 <= 0.0)
      $fatal(1, "descurve_model: %s has a time constant or v0 that is not positive", path);
  end

  // STATIC VREF
  function automatic real curvature(input real t_c);
    real tk;
    real t0k;
    begin
      tk = t_c + 273.15;
      t0k = t0_c + 273.15;
      curvature = tk * $ln(tk / t0k) - (tk - t0k);
    end
  endfunction

  function automatic real inl(input real t_c);
    real u;
    begin
      u = (t_c > tc_c) ? t_c - tc_c : 0.0;
      inl = g1 * u + g2 * u * u;
    end
  endfunction

  function automatic real r_inj_at(input real t_c);
    r_inj_at = r_inj * (1.0 + r_inj_tc * (t_c - t0_c));
  endfunction

  function automatic real vref_dc(input real t_c, input real vdd);
    vref_dc = v0 + k1 * (t_c - t0_c) + kc * curvature(t_c) + r_inj_at(t_c) * inl(t_c) + s_vdd * (vdd - vdd_nom);
  endfunction

  // SEQUENCER
  logic kick;
  logic fc;

  descurve_seq seq (
      .CLK(CLK),
      .RST_N(RST_N),
      .PD(PD),
      .KICK(kick),
      .FC(fc),
      .READY(READY)
  );

  // WAKE AND POWER-DOWN
  // PD high: pulled to VSS. After PD falls the core waits for the kick, then settles with the switch
  // across Rf closed (KICK or FC) and, once FC falls, behind Rf (Cf + 2 pF) from the release step.
  real v;
  real target;
  real tau;
  logic started;
  logic fc_before;

  initial begin
    v = 0.0;
    started = 1'b0;
    fc_before = 1'b0;
  end

  always #(STEP_NS) begin
    if (PD || VDD < 2.0) begin
      started = 1'b0;
      target = 0.0;
      tau = tau_pd;
    end else begin
      if (kick) started = 1'b1;
      target = vref_dc(TEMP_C, VDD);
      tau = (kick || fc) ? tau_wake : tau_rf;
      if (fc_before && !fc) v = v + e_fc;
    end
    fc_before = fc && !PD;
    if (PD || started) v = target + (v - target) * $exp(-STEP_NS * 1e-9 / tau);
    VREF = v;
  end

endmodule
