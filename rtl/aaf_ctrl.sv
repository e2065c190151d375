//------------------------------------------------------------------------------
// aaf_ctrl.sv        corner code to bank switches and precharge
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module aaf_ctrl (
  input  logic code0,
  input  logic code1,
  input  logic en,
  input  logic rdy,
  output logic sw1,
  output logic sw2,
  output logic sw4,
  output logic pc,
  output logic pcb,
  output logic ena,
  output logic enb
);

  // Plain gates only, so en low forces every output to a known level even
  // when the code and rdy are unknown.
  logic run;

  assign run = en & rdy;

  // segment switches
  assign sw1 = ~(run & code1 & code0);
  assign sw2 = ~(run & code1);
  assign sw4 = ~(run & (code1 | code0));

  // precharge
  assign pc  = ~run;
  assign pcb = run;

  // enable buffers
  assign ena = en;
  assign enb = ~en;

endmodule
