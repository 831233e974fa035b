// =============================================================================
// nand2_x1.v  Two-input NAND
// =============================================================================

`timescale 1ns/1ps
`celldefine

module nand2_x1 (A, B, Y, VDD, VSS);
    input  A;
    input  B;
    output Y;
    inout  VDD;
    inout  VSS;

    nand (Y, A, B);
endmodule

`endcelldefine
