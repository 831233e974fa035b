// =============================================================================
// inv_x1.v  Inverter
// =============================================================================

`timescale 1ns/1ps
`celldefine

module inv_x1 (A, Y, VDD, VSS);
    input  A;
    output Y;
    inout  VDD;
    inout  VSS;

    not (Y, A);
endmodule

`endcelldefine
