// =============================================================================
// rbit_x1.v  Hardened dual-rail register bit with split reset
// =============================================================================

`include "vorsa_udp.v"

`timescale 1ns/1ps
`celldefine

module rbit_x1 (E, R, S, RN0, RN1, Q, QB, I, VDD, VSS);
    input  E;
    input  R;
    input  S;
    input  RN0;
    input  RN1;
    output Q;
    output QB;
    output I;
    inout  VDD;
    inout  VSS;

    wire state;
    wire state_b;

    vorsa_rbit (state, RN0, RN1, E, R, S);
    vorsa_rbit (state_b, RN0, RN1, E, S, R);
    buf (Q, state);
    buf (QB, state_b);
    or (I, state, state_b);
endmodule

`endcelldefine
