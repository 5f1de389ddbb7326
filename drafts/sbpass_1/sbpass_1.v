// sbpass_1 -- switch-box pass gate: T0 and T1 joined while C = 1.
`timescale 1ns / 1ps
`celldefine
module sbpass_1 (T0, T1, C);
    inout T0;
    inout T1;
    input C;
`ifdef YOSYS
    // yosys cannot express a bidirectional switch: the cell is a black box there
`else
    tranif1 (T0, T1, C);
`endif
endmodule
`endcelldefine
