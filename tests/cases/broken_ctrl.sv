module aaf_ctrl (
  input  logic code0, code1, en, rdy,
  output logic sw1, sw2, sw4, pc, pcb, ena, enb
);
  assign sw1 = ~(en & rdy & code1 & code0)
endmodule
