// rmux8_2 -- routing multiplexer: X = A[{S2,S1,S0}], S0 the LSB; drive 2.
`timescale 1ns / 1ps
`celldefine
module rmux8_2 (X, A0, A1, A2, A3, A4, A5, A6, A7, S0, S1, S2);
    output X;
    input  A0, A1, A2, A3, A4, A5, A6, A7;
    input  S0, S1, S2;
    wire [7:0] a = {A7, A6, A5, A4, A3, A2, A1, A0};
    assign X = a[{S2, S1, S0}];
endmodule
`endcelldefine
