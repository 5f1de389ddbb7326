// DAMAGED on purpose: transparent while GATE is LOW (the kit latch is transparent high).
module sky130_fd_sc_hd__dlxtp_1 (Q, D, GATE);
  output Q;
  input D, GATE;
  reg Q;
  always @* if (!GATE) Q = D;
endmodule
