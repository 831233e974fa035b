// =============================================================================
// c2_x1.v  Hysteresis C-element with reset
// =============================================================================

`include "vorsa_udp.v"

`timescale 1ns/1ps
`celldefine

module c2_x1 (A, B, RN, Y, VDD, VSS);
    input  A;
    input  B;
    input  RN;
    output Y;
    inout  VDD;
    inout  VSS;

    wire state;

    vorsa_c2 (state, RN, A, B);
    buf (Y, state);
endmodule

`endcelldefine
