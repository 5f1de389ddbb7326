// c2mff_1 -- modified clocked-CMOS master-slave D flip-flop, rising edge.
`timescale 1ns / 1ps
`celldefine
module c2mff_1 (Q, CLK, D);
    output Q;
    input  CLK;
    input  D;
    reg    Q;
    always @(posedge CLK)
        Q <= D;
endmodule
`endcelldefine
