// sdynbank4_1 -- four semi-dynamic pulsed D flip-flops on one clock, rising edge.
`timescale 1ns / 1ps
`celldefine
module sdynbank4_1 (Q0, Q1, Q2, Q3, CLK, D0, D1, D2, D3);
    output Q0, Q1, Q2, Q3;
    input  CLK;
    input  D0, D1, D2, D3;
    reg    Q0, Q1, Q2, Q3;
    always @(posedge CLK) begin
        Q0 <= D0; Q1 <= D1; Q2 <= D2; Q3 <= D3;
    end
endmodule
`endcelldefine
