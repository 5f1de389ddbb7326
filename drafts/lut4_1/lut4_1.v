// lut4_1 -- 4-input look-up table: X = C[{A3,A2,A1,A0}], A0 the LSB.
`timescale 1ns / 1ps
`celldefine
module lut4_1 (X, C0, C1, C2, C3, C4, C5, C6, C7, C8, C9, C10, C11, C12, C13, C14, C15,
               A0, A1, A2, A3);
    output X;
    input  C0, C1, C2, C3, C4, C5, C6, C7, C8, C9, C10, C11, C12, C13, C14, C15;
    input  A0, A1, A2, A3;
    wire [15:0] c = {C15, C14, C13, C12, C11, C10, C9, C8, C7, C6, C5, C4, C3, C2, C1, C0};
    assign X = c[{A3, A2, A1, A0}];
endmodule
`endcelldefine
