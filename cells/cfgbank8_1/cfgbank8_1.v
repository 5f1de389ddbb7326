// cfgbank8_1 -- eight configuration bits: Qi follows Di while GATE is high.
`timescale 1ns / 1ps
`celldefine
module cfgbank8_1 (Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, D0, D1, D2, D3, D4, D5, D6, D7, GATE);
    output Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7;
    input  D0, D1, D2, D3, D4, D5, D6, D7;
    input  GATE;
    reg    Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7;
    always @(D0 or D1 or D2 or D3 or D4 or D5 or D6 or D7 or GATE)
        if (GATE) begin
            Q0 = D0; Q1 = D1; Q2 = D2; Q3 = D3;
            Q4 = D4; Q5 = D5; Q6 = D6; Q7 = D7;
        end
endmodule
`endcelldefine
