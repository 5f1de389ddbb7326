// DAMAGED on purpose: output inverted.
module sky130_fd_sc_hd__dlxtp_1 (Q, D, GATE);
  output Q;
  input D, GATE;
  reg Q;
  always @* if (GATE) Q = !D;
endmodule
