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

  // Node order of every matrix below. Bp and lp are the filter nodes. Pb and
  // nb are the bias lines, which carry signal from the FCS tails and the
  // buffer tail and bend the response at the higher codes.
  localparam int BP = 0;
  localparam int LP = 1;
  localparam int NB = 2;
  localparam int PB = 3;
  localparam int IN = 4;
  localparam int NODES = 4;

  //----------------------------------------------------------------------------
  // parameters, typical defaults
  //----------------------------------------------------------------------------
  // Per code k (0 to 3, 8 to 1 units): conductance g[k][row][col] and
  // capacitance c[k][row][col] from node col into node row, and the current
  // i0[k][row] that the circuit puts into each node at the common mode.
  real g  [4][NODES][NODES+1];
  real c  [4][NODES][NODES+1];
  real i0 [4][NODES];

  real vcm        = 1.35;
  real gm1        = 145e-6;     // FCS1, in to bp
  real gm2        = 73e-6;      // FCS2, bp to lp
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
  real dnb_release = 0.0;       // bias lines' distance from their final level
  real dpb_release = 0.0;       // when the precharge opens
  real tau_core   = 100e-9;     // and the core's recovery from it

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
  function automatic int node_index(input string name);
    if (name == "bp") return BP;
    if (name == "lp") return LP;
    if (name == "nb") return NB;
    if (name == "pb") return PB;
    if (name == "in") return IN;
    return -1;
  endfunction

  // name value lines; g_ROW_COL_K, c_ROW_COL_K, i0_ROW_K and scalars
  task automatic read_params(input string path);
    int    file, count, k, row, col;
    string name, kind, rest;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "aaf_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) begin
        if ($feof(file)) break;
        $fatal(1, "aaf_model: unreadable line in %s", path);
      end
      if (name.len() > 8 && (name.substr(0, 1) == "g_" || name.substr(0, 1) == "c_")) begin
        kind = name.substr(0, 0);
        row  = node_index(name.substr(2, 3));
        col  = node_index(name.substr(5, 6));
        rest = name.substr(8, 8);
        k    = rest.atoi();
        if (row < 0 || row == IN || col < 0 || k > 3)
          $fatal(1, "aaf_model: unknown parameter %s", name);
        if (kind == "g") g[k][row][col] = value;
        else             c[k][row][col] = value;
      end else if (name.len() == 7 && name.substr(0, 2) == "i0_") begin
        row = node_index(name.substr(3, 4));
        rest = name.substr(6, 6);
        k   = rest.atoi();
        if (row < 0 || row == IN || k > 3) $fatal(1, "aaf_model: unknown parameter %s", name);
        i0[k][row] = value;
      end else begin
        if (name == "vcm") vcm = value;
        else if (name == "gm1") gm1 = value;
        else if (name == "gm2") gm2 = value;
        else if (name == "fcs1_k2") fcs1_k2 = value;
        else if (name == "fcs1_k3") fcs1_k3 = value;
        else if (name == "fcs2_k2") fcs2_k2 = value;
        else if (name == "fcs2_k3") fcs2_k3 = value;
        else if (name == "a_buf") a_buf = value;
        else if (name == "f_buf") f_buf = value;
        else if (name == "vos_buf") vos_buf = value;
        else if (name == "t_rdy") t_rdy = value;
        else if (name == "t_release") t_release = value;
        else if (name == "t_rdy_fall") t_rdy_fall = value;
        else if (name == "dnb_release") dnb_release = value;
        else if (name == "dpb_release") dpb_release = value;
        else if (name == "tau_core") tau_core = value;
        else $fatal(1, "aaf_model: unknown parameter %s", name);
      end
    end
    $fclose(file);
  endtask

  // ideal biquad on the typical bank, no bias-line coupling
  task automatic default_params();
    real cnode;
    foreach (g[k, row, col]) begin
      g[k][row][col] = 0.0;
      c[k][row][col] = 0.0;
    end
    foreach (i0[k, row]) i0[k][row] = 0.0;
    for (int k = 0; k < 4; k++) begin
      cnode = 8.0e-12 / (1 << k);
      g[k][BP][IN] =  gm1;
      g[k][BP][LP] = -gm1 + gm2;
      g[k][BP][BP] = -gm2;
      g[k][LP][BP] =  gm2;
      g[k][LP][LP] = -gm2;
      g[k][NB][NB] = -1e-3;
      g[k][PB][PB] = -1e-3;
      c[k][BP][BP] = -cnode;
      c[k][LP][LP] = -cnode;
      c[k][NB][NB] = -1e-12;
      c[k][PB][PB] = -1e-12;
    end
  endtask

  //----------------------------------------------------------------------------
  // node equations
  //----------------------------------------------------------------------------
  // Every node is a current balance about the operating point:
  //   sum over j of Cm[i][j] dv[j]/dt = i0[i] + sum over j of g[i][j] v[j]
  //                                     + Cin[i] dvin/dt + FCS curvature
  // with Cm = -c (the capacitance that a held node sees) and v the deviation
  // of each node from its held level. The charge q = Cm v - Cin vin is the
  // state, so the input's edges need no derivative.
  real gk  [NODES][NODES+1];
  real cm  [NODES][NODES];
  real cmi [NODES][NODES];
  real gauss [NODES][2*NODES];
  real cin [NODES];
  real i0k [NODES];
  real q   [NODES];
  real v   [NODES];
  real vo;
  real step_ns;
  integer active_units = -1;

  // units per bank to a code, between the measured counts by linear steps
  task automatic set_units(input integer n);
    int   lo, hi;
    real  w, lambda, sum, pivot, factor, entry;

    lo = (n >= 8) ? 0 : (n >= 4) ? 1 : (n >= 2) ? 2 : 3;
    hi = (lo == 0) ? 0 : lo - 1;
    w  = (hi == lo) ? 0.0 : (n - (8 >> lo)) * 1.0 / ((8 >> hi) - (8 >> lo));
    for (int row = 0; row < NODES; row++) begin
      for (int col = 0; col <= NODES; col++)
        gk[row][col] = (1.0 - w) * g[lo][row][col] + w * g[hi][row][col];
      for (int col = 0; col < NODES; col++)
        cm[row][col] = -((1.0 - w) * c[lo][row][col] + w * c[hi][row][col]);
      cin[row] = (1.0 - w) * c[lo][row][IN] + w * c[hi][row][IN];
      i0k[row] = (1.0 - w) * i0[lo][row] + w * i0[hi][row];
    end

    // inverse of Cm by Gauss-Jordan
    for (int row = 0; row < NODES; row++)
      for (int col = 0; col < NODES; col++) begin
        gauss[row][col]         = cm[row][col];
        gauss[row][NODES + col] = (row == col) ? 1.0 : 0.0;
      end
    for (int p = 0; p < NODES; p++) begin
      pivot = gauss[p][p];
      if (pivot == 0.0) $fatal(1, "aaf_model: singular capacitance matrix at %0d units", n);
      for (int col = 0; col < 2 * NODES; col++) gauss[p][col] = gauss[p][col] / pivot;
      for (int row = 0; row < NODES; row++)
        if (row != p) begin
          factor = gauss[row][p];
          for (int col = 0; col < 2 * NODES; col++) gauss[row][col] = gauss[row][col] - factor * gauss[p][col];
        end
    end
    for (int row = 0; row < NODES; row++)
      for (int col = 0; col < NODES; col++) cmi[row][col] = gauss[row][NODES + col];

    // Step: 100 per period of the nominal corner, and within RK4's stable
    // range for the fastest pole (Gershgorin bound of Cm^-1 G). The buffer
    // is stepped exactly, so it sets no limit.
    lambda = 0.0;
    for (int row = 0; row < NODES; row++) begin
      sum = 0.0;
      for (int col = 0; col < NODES; col++) begin
        entry = 0.0;
        for (int j = 0; j < NODES; j++) entry += cmi[row][j] * gk[j][col];
        sum += (entry < 0.0) ? -entry : entry;
      end
      if (sum > lambda) lambda = sum;
    end
    step_ns = 1e9 / (100.0 * 2e6 * (8.0 / n));
    if (lambda > 0.0 && 2e9 / lambda < step_ns) step_ns = 2e9 / lambda;
    active_units = n;
  endtask

  // working vectors of the integrator: s a trial charge, x its voltages,
  // dq the currents into the nodes there
  real s  [NODES];
  real x  [NODES];
  real dq [NODES];
  real k1 [NODES];
  real k2 [NODES];
  real k3 [NODES];
  real k4 [NODES];

  // x from the trial charge s
  task automatic voltages(input real u);
    for (int row = 0; row < NODES; row++) begin
      x[row] = 0.0;
      for (int col = 0; col < NODES; col++) x[row] += cmi[row][col] * (s[col] + cin[col] * u);
    end
  endtask

  // dq at the voltages x, with the FCS curvature on top of the linear terms
  task automatic currents(input real u);
    real d, e;
    for (int row = 0; row < NODES; row++) begin
      dq[row] = i0k[row] + gk[row][IN] * u;
      for (int col = 0; col < NODES; col++) dq[row] += gk[row][col] * x[col];
    end
    d = u - x[LP];
    e = x[BP] - x[LP];
    dq[BP] += gm1 * (fcs1_k2 * d * d + fcs1_k3 * d * d * d);
    dq[BP] -= gm2 * (fcs2_k2 * e * e + fcs2_k3 * e * e * e);
    dq[LP] += gm2 * (fcs2_k2 * e * e + fcs2_k3 * e * e * e);
  endtask

  // q from the node voltages v
  task automatic charges(input real u);
    for (int row = 0; row < NODES; row++) begin
      q[row] = -cin[row] * u;
      for (int col = 0; col < NODES; col++) q[row] += cm[row][col] * v[col];
    end
  endtask

  //----------------------------------------------------------------------------
  // time step
  //----------------------------------------------------------------------------
  real bp, lp;


  // The core is still settling when the precharge opens, so for ten of its
  // time constants the bias lines follow its recovery rather than their own
  // node equations.
  realtime released_at;
  logic    precharged = 1'b1;

  task automatic advance(input real h);
    real u, target, tau, recovery;

    // A code change moves the bank's bottom plates, not its top, so the
    // node voltages carry over into the new charge.
    u = vin - vcm;
    if (units != active_units) begin
      set_units(units);
      charges(u);
    end

    // precharge: both filter nodes at the input, bias lines at rest
    if (pc_gate !== 1'b0) begin
      v[BP] = u;
      v[LP] = u;
      v[NB] = 0.0;
      v[PB] = 0.0;
      charges(u);
      precharged = 1'b1;
    end else begin
      if (precharged) begin
        precharged  = 1'b0;
        released_at = $realtime;
        v[NB] = dnb_release;
        v[PB] = dpb_release;
        charges(u);
      end
      for (int i = 0; i < NODES; i++) s[i] = q[i];
      voltages(u);
      currents(u);
      for (int i = 0; i < NODES; i++) begin
        k1[i] = dq[i];
        s[i]  = q[i] + 0.5 * h * k1[i];
      end
      voltages(u);
      currents(u);
      for (int i = 0; i < NODES; i++) begin
        k2[i] = dq[i];
        s[i]  = q[i] + 0.5 * h * k2[i];
      end
      voltages(u);
      currents(u);
      for (int i = 0; i < NODES; i++) begin
        k3[i] = dq[i];
        s[i]  = q[i] + h * k3[i];
      end
      voltages(u);
      currents(u);
      for (int i = 0; i < NODES; i++) begin
        k4[i] = dq[i];
        q[i] += h / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);
        s[i]  = q[i];
      end
      voltages(u);
      for (int i = 0; i < NODES; i++) begin
        v[i] = x[i];
        if (v[i] > 5.0 || v[i] < -5.0) $fatal(1, "aaf_model: node %0d ran away at %0t", i, $time);
      end
      if ($realtime - released_at < 10.0 * tau_core * 1e9) begin
        recovery = $exp(-($realtime - released_at) * 1e-9 / tau_core);
        v[NB] = dnb_release * recovery;
        v[PB] = dpb_release * recovery;
        charges(u);
      end
    end

    // buffer: off until the core is up, then its DC gain and pole
    if (ena !== 1'b1 || rdy !== 1'b1) begin
      vo = 0.0;
    end else begin
      target = vcm + vos_buf + a_buf * v[LP];
      tau    = 1.0 / (2.0 * 3.141592653589793 * f_buf);
      vo     = target + (vo - target) * $exp(-h / tau);
    end
    bp = vcm + v[BP];
    lp = vcm + v[LP];
  endtask

  assign vout = vo;

  //----------------------------------------------------------------------------
  // start
  //----------------------------------------------------------------------------
  initial begin
    string path;

    vo = 0.0;
    foreach (v[row]) v[row] = 0.0;
    foreach (q[row]) q[row] = 0.0;
    default_params();
    path = PARAMS;
    void'($value$plusargs("aaf_params=%s", path));
    if (path != "") read_params(path);
    decoder_delay = (t_release > t_rdy) ? t_release - t_rdy : 0.0;
    bp = vcm;
    lp = vcm;
    set_units(8);
    forever begin
      #(step_ns);
      advance(step_ns * 1e-9);
    end
  end


endmodule
