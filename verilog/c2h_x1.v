// =============================================================================
// c2h_x1.v  DICE-like C-element with reset
// =============================================================================

`include "vorsa_udp.v"

`timescale 1ns/1ps
`celldefine

module c2h_x1 (A, B, RN, Y, VDD, VSS);
    input  A;
    input  B;
    input  RN;
    output Y;
    inout  VDD;
    inout  VSS;

    wire state;

    // The four storage nodes switch together at the logic level, so the model
    // is the same as that of c2_x1.
    vorsa_c2 (state, RN, A, B);
    buf (Y, state);
endmodule

`endcelldefine
