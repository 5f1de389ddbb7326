// rtbuf_2 -- tri-state routing driver, drive 2: Z = A while TE = 1, high impedance while TE = 0.
`timescale 1ns / 1ps
`celldefine
module rtbuf_2 (Z, A, TE);
    output Z;
    input  A;
    input  TE;
    bufif1 (Z, A, TE);
endmodule
`endcelldefine
