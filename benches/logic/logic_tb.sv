//------------------------------------------------------------------------------
// logic_tb.sv        self-checking bench of the control RTL and model
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

  //----------------------------------------------------------------------------
  // Limits
  //----------------------------------------------------------------------------
  localparam real VCM         = 1.35;
  localparam real SWITCH_NS   = 20.0;     // code-to-switch budget
  localparam real WAKE_MIN_NS = 100.0;    // rdy at once means no bias delay
  localparam real WAKE_MAX_NS = 2000.0;   // wake-up row
  localparam real OFF_MAX_NS  = 100.0;    // a 200 ns power-down pulse resets the core
  localparam real SETTLE_NS   = 3000.0;
  localparam real OUTPUT_V    = 30e-3;    // wake-up bench's band about the input
  localparam real NODE_V      = 1e-3;
  localparam real LIMIT_NS    = 100000.0;

  integer checks   = 0;
  integer failures = 0;

  task automatic check(input bit pass, input string name);
    checks = checks + 1;
    if (!pass) begin
      failures = failures + 1;
      $display("FAIL at %0.1f ns: %s", $realtime, name);
    end
  endtask

  function automatic bit near(input real value, input real target, input real band);
    return value - target <= band && target - value <= band;
  endfunction

  //----------------------------------------------------------------------------
  // RTL alone
  //----------------------------------------------------------------------------
  logic code0, code1, en, rdy;
  logic sw1, sw2, sw4, pc, pcb, ena, enb;

  aaf_ctrl ctrl (
    .code0 (code0), .code1 (code1), .en  (en),  .rdy (rdy),
    .sw1   (sw1),   .sw2   (sw2),   .sw4 (sw4), .pc  (pc),
    .pcb   (pcb),   .ena   (ena),   .enb (enb)
  );

  // {sw1, sw2, sw4, pc, pcb, ena, enb} from the code table
  function automatic logic [6:0] table_row(input logic [1:0] code, input logic en, input logic rdy);
    logic [2:0] segments;
    if (!(en && rdy))
      return {3'b111, 2'b10, en, !en};
    case (code)
      2'b00: segments = 3'b111;
      2'b01: segments = 3'b110;
      2'b10: segments = 3'b100;
      2'b11: segments = 3'b000;
    endcase
    return {segments, 2'b01, en, !en};
  endfunction

  task automatic check_table;
    logic [6:0] want;
    for (int vector = 0; vector < 16; vector++) begin
      {code1, code0, en, rdy} = vector[3:0];
      #1;
      want = table_row({code1, code0}, en, rdy);
      check({sw1, sw2, sw4, pc, pcb, ena, enb} === want,
            $sformatf("RTL at code1 code0 en rdy = %b: outputs %b, table %b",
                      vector[3:0], {sw1, sw2, sw4, pc, pcb, ena, enb}, want));
    end
  endtask

  //----------------------------------------------------------------------------
  // Model
  //----------------------------------------------------------------------------
  real  vin;
  real  vout;
  logic model_code0, model_code1, model_en;

  aaf_model #(.PARAMS("")) dut (
    .vin   (vin),
    .vout  (vout),
    .code0 (model_code0),
    .code1 (model_code1),
    .en    (model_en)
  );

  function automatic integer units_of(input integer code);
    return 8 >> code;
  endfunction

  task automatic set_code(input integer code);
    {model_code1, model_code0} = code[1:0];
  endtask

  task automatic wait_level(input logic level, input real limit_ns, output real waited_ns);
    real start;
    start = $realtime;
    while (dut.rdy !== level && $realtime - start < limit_ns)
      #1;
    waited_ns = $realtime - start;
  endtask

  task automatic check_off(input string when);
    check(dut.ctrl.pc === 1'b1 && dut.ctrl.pcb === 1'b0,
          $sformatf("%s: pc %b pcb %b, want 1 0", when, dut.ctrl.pc, dut.ctrl.pcb));
    check(dut.units == 8, $sformatf("%s: %0d units, want 8", when, dut.units));
    check(near(dut.bp, vin, NODE_V) && near(dut.lp, vin, NODE_V),
          $sformatf("%s: bp %.4f V lp %.4f V, want the input %.4f V", when, dut.bp, dut.lp, vin));
  endtask

  task automatic check_power_down(input string when);
    check_off(when);
    check(dut.rdy === 1'b0, $sformatf("%s: rdy %b, want 0", when, dut.rdy));
    check(near(vout, 0.0, NODE_V), $sformatf("%s: vout %.4f V, want 0", when, vout));
  endtask

  task automatic wake(input integer code, output real waited_ns);
    set_code(code);
    model_en = 1'b1;
    #50;
    check_off($sformatf("en high, rdy low, code %0d", code));
    check(dut.rdy === 1'b0, $sformatf("rdy %b 50 ns after en rose, want 0", dut.rdy));
    wait_level(1'b1, WAKE_MAX_NS, waited_ns);
    waited_ns = waited_ns + 50.0;
    check(dut.rdy === 1'b1 && waited_ns >= WAKE_MIN_NS,
          $sformatf("rdy %b at %.1f ns after en rose, want 1 within %.0f to %.0f ns",
                    dut.rdy, waited_ns, WAKE_MIN_NS, WAKE_MAX_NS));
    #(SWITCH_NS);
  endtask

  task automatic check_running(input integer code, input string when);
    check(dut.ctrl.pc === 1'b0 && dut.ctrl.pcb === 1'b1,
          $sformatf("%s: pc %b pcb %b, want 0 1", when, dut.ctrl.pc, dut.ctrl.pcb));
    check(dut.units == units_of(code),
          $sformatf("%s: %0d units, want %0d", when, dut.units, units_of(code)));
  endtask

  task automatic sleep(input string when);
    real waited_ns;
    model_en = 1'b0;
    #(SWITCH_NS);
    check_off($sformatf("%s, en low", when));
    wait_level(1'b0, OFF_MAX_NS, waited_ns);
    check(dut.rdy === 1'b0, $sformatf("%s: rdy %b %.0f ns after en fell, want 0", when, dut.rdy, waited_ns));
    #100;
    check(near(vout, 0.0, NODE_V), $sformatf("%s: vout %.4f V in power-down, want 0", when, vout));
  endtask

  //----------------------------------------------------------------------------
  // Sequence
  //----------------------------------------------------------------------------
  integer walk [4] = '{3, 1, 2, 0};

  initial begin : main
    real waited_ns;

    check_table;

    // power-down from time zero, codes unknown
    vin         = VCM;
    model_en    = 1'b0;
    model_code0 = 1'bx;
    model_code1 = 1'bx;
    #500;
    check_power_down("power-down, code unknown");
    vin = VCM - 0.15;
    #(SWITCH_NS);
    check_off("power-down, input step");
    vin = VCM;
    #(SWITCH_NS);

    // wake-up at each code
    for (int code = 0; code < 4; code++) begin
      wake(code, waited_ns);
      check_running(code, $sformatf("code %0d after rdy", code));
      #(SETTLE_NS);
      check(near(vout, vin, OUTPUT_V),
            $sformatf("code %0d: vout %.4f V after %.0f ns, want the input %.4f V",
                      code, vout, SETTLE_NS, vin));
      sleep($sformatf("code %0d", code));
    end

    // code walk while running
    wake(0, waited_ns);
    foreach (walk[step]) begin
      set_code(walk[step]);
      #(SWITCH_NS);
      check_running(walk[step], $sformatf("walk to code %0d", walk[step]));
      check(dut.rdy === 1'b1, $sformatf("walk to code %0d: rdy %b, want 1", walk[step], dut.rdy));
      #500;
    end

    // rdy lost while en is high
    force dut.rdy = 1'b0;
    #(SWITCH_NS);
    check_off("rdy forced low, en high");

    // A released variable keeps its forced value until the model assigns it
    // again, so the power-down pulse below is what restores rdy.
    release dut.rdy;

    // short power-down pulse, then wake-up again
    model_en = 1'b0;
    #200;
    check_off("200 ns power-down pulse");
    model_en = 1'b1;
    wait_level(1'b1, WAKE_MAX_NS, waited_ns);
    check(waited_ns >= WAKE_MIN_NS,
          $sformatf("rdy %.0f ns after the pulse, want at least %.0f ns", waited_ns, WAKE_MIN_NS));
    #(SWITCH_NS);
    check_running(walk[3], "wake-up after the pulse");
    sleep("after the pulse");

    // An enable glitch restarts the bias delay from the last rise.
    model_en = 1'b1;
    #100;
    model_en = 1'b0;
    #150;
    model_en = 1'b1;
    wait_level(1'b1, WAKE_MAX_NS, waited_ns);
    check(waited_ns >= WAKE_MIN_NS,
          $sformatf("rdy %.0f ns after an enable glitch, want at least %.0f ns",
                    waited_ns, WAKE_MIN_NS));
    sleep("after the glitch");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(LIMIT_NS);
    $fatal(1, "bench did not finish within %.0f ns", LIMIT_NS);
  end

endmodule
