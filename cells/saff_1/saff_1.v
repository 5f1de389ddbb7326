// saff_1 -- sense-amplifier D flip-flop with NAND SR latch, rising edge.
`timescale 1ns / 1ps
`celldefine
module saff_1 (Q, CLK, D);
    output Q;
    input  CLK;
    input  D;
    reg    Q;
    always @(posedge CLK)
        Q <= D;
endmodule
`endcelldefine
