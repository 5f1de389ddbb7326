// Functional model of the kit flop: positive-edge D flip-flop; power pins tied by the bench.
module sky130_fd_sc_hd__dfxtp_1 (
  input  CLK,
  input  D,
  output reg Q,
  input  VPWR,
  input  VGND,
  input  VPB,
  input  VNB
);
  always @(posedge CLK) Q <= D;
endmodule
