// sdynff_1 -- semi-dynamic pulsed D flip-flop, rising edge.
`timescale 1ns / 1ps
`celldefine
module sdynff_1 (Q, CLK, D);
    output Q;
    input  CLK;
    input  D;
    reg    Q;
    always @(posedge CLK)
        Q <= D;
endmodule
`endcelldefine
