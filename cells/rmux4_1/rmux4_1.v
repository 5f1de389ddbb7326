// rmux4_1 -- routing multiplexer: X = A0..A3 selected by {S1, S0}, buffered output.
`timescale 1ns / 1ps
`celldefine
module rmux4_1 (X, A0, A1, A2, A3, S0, S1);
    output X;
    input  A0, A1, A2, A3;
    input  S0, S1;
    assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule
`endcelldefine
