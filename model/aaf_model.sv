//------------------------------------------------------------------------------
// aaf_model.sv       real-number model of the anti-alias filter
//------------------------------------------------------------------------------
`timescale 1ns / 1fs

module aaf_model #(
  parameter string PARAMS = ""
) (
  input  real  vin,
  output real  vout,
  input  logic code0,
  input  logic code1,
  input  logic en
);

  localparam real PI = 3.141592653589793;

  //----------------------------------------------------------------------------
  // parameters, typical defaults
  //----------------------------------------------------------------------------
  // per code k, 0 to 3 (8 to 1 units)
  real gm1_code    [4];   // FCS1, in and lp into bp
  real gm2_code    [4];   // FCS2, bp into lp
  real gq_code     [4];   // FCS2's damping output, bp into bp
  real g_bp_code   [4];   // node conductances
  real g_lp_code   [4];
  real c_bp_code   [4];   // node capacitances
  real c_lp_code   [4];
  real cin_bp_code [4];   // input feed-through
  real cin_lp_code [4];
  real i0_bp_code  [4];   // FCS output currents at the common mode
  real i0_lp_code  [4];

  real vcm        = 1.35;
  real c_buf      = 0.0;        // lp to the buffer's output through its input pair
  real fcs1_k2    = 0.0;        // FCS1 second and third order, per V and per V^2
  real fcs1_k3    = 0.0;
  real fcs2_k2    = 0.0;
  real fcs2_k3    = 0.0;
  real a_buf      = 0.988;      // buffer in unity feedback, DC gain
  real f_buf      = 128e6;      // and its -3 dB frequency
  real vos_buf    = 0.010;
  real t_rdy      = 0.28e-6;    // en rise to rdy
  real t_release  = 0.28e-6;    // en rise to precharge release
  real t_rdy_fall = 1.5e-9;     // en fall to rdy fall
  real bp_release = 0.0;        // filter nodes less the input when the
  real lp_release = 0.0;        // precharge opens
  real irel_bp    = 0.0;        // FCS currents still settling then
  real irel_lp    = 0.0;
  real tau_core   = 100e-9;     // and the core's recovery from there

  //----------------------------------------------------------------------------
  // control
  //----------------------------------------------------------------------------
  logic rdy;
  logic sw1, sw2, sw4, pc, pcb, ena, enb;
  integer units;

  aaf_ctrl ctrl (
    .code0 (code0),
    .code1 (code1),
    .en    (en),
    .rdy   (rdy),
    .sw1   (sw1),
    .sw2   (sw2),
    .sw4   (sw4),
    .pc    (pc),
    .pcb   (pcb),
    .ena   (ena),
    .enb   (enb)
  );

  // The switches and precharge gates move one decoder delay after the RTL's
  // outputs, taken from the transistors as precharge release less rdy.
  logic sw1_gate, sw2_gate, sw4_gate, pc_gate;
  real  decoder_delay;

  initial begin
    sw1_gate = 1'b1;
    sw2_gate = 1'b1;
    sw4_gate = 1'b1;
    pc_gate  = 1'b1;
  end

  always @(sw1 or sw2 or sw4 or pc) begin
    sw1_gate <= #(decoder_delay * 1e9) sw1;
    sw2_gate <= #(decoder_delay * 1e9) sw2;
    sw4_gate <= #(decoder_delay * 1e9) sw4;
    pc_gate  <= #(decoder_delay * 1e9) pc;
  end

  always_comb units = 1 + (sw1_gate !== 1'b0) + 2 * (sw2_gate !== 1'b0) + 4 * (sw4_gate !== 1'b0);

  // The bias core starts from en alone; rdy follows after its start-up delay
  // if en has not moved since, and drops as soon as the clamps take the core
  // down. Each edge of en gets its own numbered wait, so a short pulse
  // restarts the delay.
  integer en_edges;

  initial begin
    rdy = 1'b0;
    en_edges = 0;
  end

  task automatic settle(input integer count);
    if (en === 1'b1) begin
      #(t_rdy * 1e9);
      if (en === 1'b1 && en_edges == count) rdy = 1'b1;
    end else begin
      #(t_rdy_fall * 1e9);
      if (en !== 1'b1 && en_edges == count) rdy = 1'b0;
    end
  endtask

  always @(en) begin
    en_edges = en_edges + 1;
    fork
      settle(en_edges);
    join_none
  end

  //----------------------------------------------------------------------------
  // parameter file
  //----------------------------------------------------------------------------
  // Icarus mis-sizes string literals in a case statement, so these are
  // comparisons in a row.
  function automatic bit set_code_param(input string base, input int k, input real value);
    if      (base == "gm1")    gm1_code[k]    = value;
    else if (base == "gm2")    gm2_code[k]    = value;
    else if (base == "gq")     gq_code[k]     = value;
    else if (base == "g_bp")   g_bp_code[k]   = value;
    else if (base == "g_lp")   g_lp_code[k]   = value;
    else if (base == "c_bp")   c_bp_code[k]   = value;
    else if (base == "c_lp")   c_lp_code[k]   = value;
    else if (base == "cin_bp") cin_bp_code[k] = value;
    else if (base == "cin_lp") cin_lp_code[k] = value;
    else if (base == "i0_bp")  i0_bp_code[k]  = value;
    else if (base == "i0_lp")  i0_lp_code[k]  = value;
    else return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit set_param(input string name, input real value);
    if      (name == "vcm")        vcm        = value;
    else if (name == "c_buf")      c_buf      = value;
    else if (name == "fcs1_k2")    fcs1_k2    = value;
    else if (name == "fcs1_k3")    fcs1_k3    = value;
    else if (name == "fcs2_k2")    fcs2_k2    = value;
    else if (name == "fcs2_k3")    fcs2_k3    = value;
    else if (name == "a_buf")      a_buf      = value;
    else if (name == "f_buf")      f_buf      = value;
    else if (name == "vos_buf")    vos_buf    = value;
    else if (name == "t_rdy")      t_rdy      = value;
    else if (name == "t_release")  t_release  = value;
    else if (name == "t_rdy_fall") t_rdy_fall = value;
    else if (name == "bp_release") bp_release = value;
    else if (name == "lp_release") lp_release = value;
    else if (name == "irel_bp")    irel_bp    = value;
    else if (name == "irel_lp")    irel_lp    = value;
    else if (name == "tau_core")   tau_core   = value;
    else return 1'b0;
    return 1'b1;
  endfunction

  // name value lines; per-code names end in _0 to _3
  task automatic read_params(input string path);
    int    file, count, last, k;
    string name, suffix;
    real   value;
    bit    known;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "aaf_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) begin
        if ($feof(file)) break;
        $fatal(1, "aaf_model: unreadable line in %s", path);
      end
      last  = name.len() - 1;
      known = 1'b0;
      if (last > 1) begin
        suffix = name.substr(last - 1, last);
        for (k = 0; k < 4; k++)
          if (suffix == $sformatf("_%0d", k)) known = set_code_param(name.substr(0, last - 2), k, value);
      end
      if (!known) known = set_param(name, value);
      if (!known) $fatal(1, "aaf_model: unknown parameter %s", name);
    end
    $fclose(file);
  endtask

  // ideal biquad on the typical bank
  task automatic default_params();
    for (int k = 0; k < 4; k++) begin
      gm1_code[k]    = 145e-6;
      gm2_code[k]    = 73e-6;
      gq_code[k]     = 73e-6;
      g_bp_code[k]   = 0.0;
      g_lp_code[k]   = 0.0;
      c_bp_code[k]   = 8.0e-12 / (1 << k);
      c_lp_code[k]   = 8.0e-12 / (1 << k);
      cin_bp_code[k] = 0.0;
      cin_lp_code[k] = 0.0;
      i0_bp_code[k]  = 0.0;
      i0_lp_code[k]  = 0.0;
    end
  endtask

  //----------------------------------------------------------------------------
  // node equations
  //----------------------------------------------------------------------------
  // With bp, lp and the input as deviations from the common mode:
  //   c_bp dbp/dt = gm1 (in - lp) - gq (bp - lp) - g_bp bp + cin_bp din/dt + i0_bp
  //   c_lp dlp/dt = gm2 (bp - lp) - g_lp lp + cin_lp din/dt + i0_lp
  //                 - c_buf d(lp - out)/dt
  //   out follows vos_buf + a_buf lp through one pole at f_buf
  // with the FCS curvature on the gm1, gq and gm2 terms and, after the
  // precharge opens, the FCS currents' recovery irel exp(-t / tau_core).
  // The states are the node charges and the buffer's output, so the input's
  // edges need no derivative:
  //   q_bp = c_bp bp - cin_bp in
  //   q_lp = (c_lp + c_buf) lp - c_buf out - cin_lp in
  real gm1, gm2, gq, g_bp, g_lp, c_bp, c_lp, cin_bp, cin_lp, i0_bp, i0_lp;
  real q_bp, q_lp, out;
  real v_bp, v_lp;
  real vo;
  real step_ns;
  integer active_units = -1;

  // units per bank to a code, between the measured counts by linear steps
  task automatic set_units(input integer n);
    int  lo, hi;
    real weight, c_lp_total, pole, row_bp, row_lp, row_out, lambda;

    lo = (n >= 8) ? 0 : (n >= 4) ? 1 : (n >= 2) ? 2 : 3;
    hi = (lo == 0) ? 0 : lo - 1;
    weight = (hi == lo) ? 0.0 : (n - (8 >> lo)) * 1.0 / ((8 >> hi) - (8 >> lo));
    gm1    = (1.0 - weight) * gm1_code[lo]    + weight * gm1_code[hi];
    gm2    = (1.0 - weight) * gm2_code[lo]    + weight * gm2_code[hi];
    gq     = (1.0 - weight) * gq_code[lo]     + weight * gq_code[hi];
    g_bp   = (1.0 - weight) * g_bp_code[lo]   + weight * g_bp_code[hi];
    g_lp   = (1.0 - weight) * g_lp_code[lo]   + weight * g_lp_code[hi];
    c_bp   = (1.0 - weight) * c_bp_code[lo]   + weight * c_bp_code[hi];
    c_lp   = (1.0 - weight) * c_lp_code[lo]   + weight * c_lp_code[hi];
    cin_bp = (1.0 - weight) * cin_bp_code[lo] + weight * cin_bp_code[hi];
    cin_lp = (1.0 - weight) * cin_lp_code[lo] + weight * cin_lp_code[hi];
    i0_bp  = (1.0 - weight) * i0_bp_code[lo]  + weight * i0_bp_code[hi];
    i0_lp  = (1.0 - weight) * i0_lp_code[lo]  + weight * i0_lp_code[hi];
    c_lp_total  = c_lp + c_buf;
    if (!(c_bp > 0.0) || !(c_lp_total > 0.0))
      $fatal(1, "aaf_model: no node capacitance at %0d units", n);

    // Step: 100 per period of the nominal corner, and within RK4's stable
    // range for the fastest pole, bounded by the rows of the Jacobian in
    // bp, lp and out.
    pole      = 2.0 * PI * f_buf;
    row_bp  = ((gq + g_bp) + abs_of(gq - gm1)) / c_bp;
    row_lp  = (gm2 + abs_of(-(gm2 + g_lp) + c_buf * pole * a_buf) + abs_of(c_buf) * pole) / c_lp_total;
    row_out = pole * (a_buf + 1.0);
    lambda  = row_bp;
    if (row_lp > lambda)  lambda = row_lp;
    if (row_out > lambda) lambda = row_out;
    step_ns = 1e9 / (100.0 * 2e6 * (8.0 / n));
    if (lambda > 0.0 && 2e9 / lambda < step_ns) step_ns = 2e9 / lambda;
    active_units = n;
  endtask

  function automatic real abs_of(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // node voltages from the charges
  function automatic real bp_of(input real q, input real u);
    return (q + cin_bp * u) / c_bp;
  endfunction

  function automatic real lp_of(input real q, input real buffer_out, input real u);
    return (q + c_buf * buffer_out + cin_lp * u) / (c_lp + c_buf);
  endfunction

  // charges from the node voltages
  task automatic charges(input real u);
    q_bp = c_bp * v_bp - cin_bp * u;
    q_lp = (c_lp + c_buf) * v_lp - c_buf * out - cin_lp * u;
  endtask

  // rates of the three states at a trial state
  real d_bp, d_lp, d_out;

  task automatic rates(input real s_bp, input real s_lp, input real s_out, input real u,
                       input real recovery, input bit buffer_on);
    real x_bp, x_lp, d, e, fcs1, fcs2;
    x_bp = bp_of(s_bp, u);
    x_lp = lp_of(s_lp, s_out, u);
    d    = u - x_lp;
    e    = x_bp - x_lp;
    fcs1 = d + fcs1_k2 * d * d + fcs1_k3 * d * d * d;
    fcs2 = e + fcs2_k2 * e * e + fcs2_k3 * e * e * e;
    d_bp = gm1 * fcs1 - gq * fcs2 - g_bp * x_bp + i0_bp + irel_bp * recovery;
    d_lp = gm2 * fcs2 - g_lp * x_lp + i0_lp + irel_lp * recovery;
    d_out  = buffer_on ? 2.0 * PI * f_buf * (vos_buf + a_buf * x_lp - s_out) : 0.0;
  endtask

  //----------------------------------------------------------------------------
  // time step
  //----------------------------------------------------------------------------
  real bp, lp;
  realtime released_at;
  logic    precharged = 1'b1;

  function automatic real recovery_at(input real t_ns);
    real age;
    age = (t_ns - released_at) * 1e-9;
    if (precharged || age > 10.0 * tau_core) return 0.0;
    return $exp(-age / tau_core);
  endfunction

  task automatic advance(input real h);
    real u, t0, target, r0, r1, r2;
    real k1_bp, k1_lp, k1_out, k2_bp, k2_lp, k2_out, k3_bp, k3_lp, k3_out, k4_bp, k4_lp, k4_out;
    bit  buffer_on;

    u = vin - vcm;
    buffer_on = (ena === 1'b1 && rdy === 1'b1);

    // A code change moves the bank's bottom plates, not its top, so the
    // node voltages carry over into the new charge.
    if (units != active_units) begin
      set_units(units);
      charges(u);
    end

    // precharge: both filter nodes at the input, buffer stepped exactly
    if (pc_gate !== 1'b0) begin
      v_bp = u;
      v_lp = u;
      if (buffer_on) begin
        target = vos_buf + a_buf * u;
        out = target + (out - target) * $exp(-h * 2.0 * PI * f_buf);
      end else begin
        out = -vcm;
      end
      precharged = 1'b1;
      charges(u);
    end else begin
      t0 = $realtime - h * 1e9;
      // The transistors' buffer runs from en and has settled long before
      // the release, so its output starts at its level here. Rising from
      // the rail through c_buf instead, it would kick lp by tens of mV.
      if (precharged) begin
        precharged  = 1'b0;
        released_at = t0;
        v_bp = u + bp_release;
        v_lp = u + lp_release;
        if (buffer_on) out = vos_buf + a_buf * v_lp;
        charges(u);
      end
      if (!buffer_on) begin
        out = -vcm;
        charges(u);
      end
      r0 = recovery_at(t0);
      r1 = recovery_at(t0 + 0.5 * h * 1e9);
      r2 = recovery_at(t0 + h * 1e9);
      rates(q_bp, q_lp, out, u, r0, buffer_on);
      k1_bp = d_bp; k1_lp = d_lp; k1_out = d_out;
      rates(q_bp + 0.5 * h * k1_bp, q_lp + 0.5 * h * k1_lp, out + 0.5 * h * k1_out, u, r1, buffer_on);
      k2_bp = d_bp; k2_lp = d_lp; k2_out = d_out;
      rates(q_bp + 0.5 * h * k2_bp, q_lp + 0.5 * h * k2_lp, out + 0.5 * h * k2_out, u, r1, buffer_on);
      k3_bp = d_bp; k3_lp = d_lp; k3_out = d_out;
      rates(q_bp + h * k3_bp, q_lp + h * k3_lp, out + h * k3_out, u, r2, buffer_on);
      k4_bp = d_bp; k4_lp = d_lp; k4_out = d_out;
      q_bp += h / 6.0 * (k1_bp + 2.0 * k2_bp + 2.0 * k3_bp + k4_bp);
      q_lp += h / 6.0 * (k1_lp + 2.0 * k2_lp + 2.0 * k3_lp + k4_lp);
      out  += h / 6.0 * (k1_out + 2.0 * k2_out + 2.0 * k3_out + k4_out);
      v_bp = bp_of(q_bp, u);
      v_lp = lp_of(q_lp, out, u);
      if (abs_of(v_bp) > 5.0 || abs_of(v_lp) > 5.0)
        $fatal(1, "aaf_model: a filter node ran away at %0t", $time);
    end

    vo = buffer_on ? vcm + out : 0.0;
    bp = vcm + v_bp;
    lp = vcm + v_lp;
  endtask

  assign vout = vo;

  //----------------------------------------------------------------------------
  // start
  //----------------------------------------------------------------------------
  initial begin
    string path;

    default_params();
    path = PARAMS;
    void'($value$plusargs("aaf_params=%s", path));
    if (path != "") read_params(path);
    decoder_delay = (t_release > t_rdy) ? t_release - t_rdy : 0.0;
    vo   = 0.0;
    out  = -vcm;
    v_bp = 0.0;
    v_lp = 0.0;
    bp   = vcm;
    lp   = vcm;
    set_units(8);
    charges(0.0);
    forever begin
      #(step_ns);
      advance(step_ns * 1e-9);
    end
  end

endmodule
