// lut2_1 -- 2-input look-up table: X = C0..C3 selected by {B, A}; configuration bits on pins.
`timescale 1ns / 1ps
`celldefine
module lut2_1 (X, C0, C1, C2, C3, A, B);
    output X;
    input  C0, C1, C2, C3;
    input  A, B;
    assign X = B ? (A ? C3 : C2) : (A ? C1 : C0);
endmodule
`endcelldefine
