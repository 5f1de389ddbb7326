// cfglat_1 -- configuration latch: Q follows D while GATE is high.
`timescale 1ns / 1ps
`celldefine
module cfglat_1 (Q, D, GATE);
    output Q;
    input  D;
    input  GATE;
    reg    Q;
    always @(D or GATE)
        if (GATE) Q = D;
endmodule
`endcelldefine
