// =============================================================================
// c2h_x1.v  DICE-like C-element with split reset
// =============================================================================

`include "vorsa_udp.v"

`timescale 1ns/1ps
`celldefine

module c2h_x1 (A, B, RN0, RN1, Y, VDD, VSS);
    input  A;
    input  B;
    input  RN0;
    input  RN1;
    output Y;
    inout  VDD;
    inout  VSS;

    wire state;

    // The four storage nodes switch together at the logic level. While only one
    // pin is low, the cell holds and Y keeps its stored value on its load.
    vorsa_c2h (state, RN0, RN1, A, B);
    buf (Y, state);
endmodule

`endcelldefine
