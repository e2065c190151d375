//------------------------------------------------------------------------------
// reset_tb.sv        control outputs known with enable low
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  logic code0, code1, en, rdy;
  logic sw1, sw2, sw4, pc, pcb, ena, enb;

  aaf_ctrl ctrl (
    .code0 (code0), .code1 (code1), .en  (en),  .rdy (rdy),
    .sw1   (sw1),   .sw2   (sw2),   .sw4 (sw4), .pc  (pc),
    .pcb   (pcb),   .ena   (ena),   .enb (enb)
  );

  string  names [7] = '{"sw1", "sw2", "sw4", "pc", "pcb", "ena", "enb"};

  logic   levels [4] = '{1'b0, 1'b1, 1'bx, 1'bz};
  logic   [6:0] outputs;
  logic         value;
  logic   [6:0] unknown = '0;
  integer vectors = 0;

  initial begin
    en = 1'b0;

    // every mix of 0, 1, x and z on the other inputs
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++)
        for (int c = 0; c < 4; c++) begin
          code0 = levels[a];
          code1 = levels[b];
          rdy   = levels[c];
          #1;
          outputs = {sw1, sw2, sw4, pc, pcb, ena, enb};

          // Icarus 13 returns 1 from $isunknown on a bit select with a
          // variable index, so each bit is copied out and compared.
          for (int bit_index = 0; bit_index < 7; bit_index++) begin
            value = outputs[6 - bit_index];
            if (value !== 1'b0 && value !== 1'b1) begin
              if (!unknown[bit_index])
                $display("UNKNOWN %s = %b at code0 %b code1 %b rdy %b",
                         names[bit_index], value, code0, code1, rdy);
              unknown[bit_index] = 1'b1;
            end
          end
          vectors = vectors + 1;
        end

    $display("vectors = %0d", vectors);
    $display("x_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
