// DAMAGED on purpose: a latch transparent while CLK is high, not an edge-triggered flop.
module sky130_fd_sc_hd__dfxtp_1 (CLK, D, Q);
  input CLK, D;
  output reg Q;
  always @* if (CLK) Q = D;
endmodule
