// =============================================================================
// vorsa_udp.v  C-element primitive with active-low reset
// =============================================================================

`ifndef VORSA_UDP_V
`define VORSA_UDP_V

`timescale 1ns/1ps

primitive vorsa_c2 (y, rn, a, b);
    output y;
    input  rn, a, b;
    reg    y;

    initial y = 1'bx;

    table
    //  rn a  b  : y : y+

        // reset
        0  ?  ?  : ? : 0 ;

        // set, clear and hold
        1  0  0  : ? : 0 ;
        1  1  1  : ? : 1 ;
        1  0  1  : ? : - ;
        1  1  0  : ? : - ;

        // unknown data input that cannot move the stored value
        1  x  0  : 0 : 0 ;
        1  0  x  : 0 : 0 ;
        1  x  1  : 1 : 1 ;
        1  1  x  : 1 : 1 ;

        // unknown reset where reset and the data give the same 0
        x  0  0  : ? : 0 ;
        x  0  ?  : 0 : 0 ;
        x  ?  0  : 0 : 0 ;
    endtable
endprimitive

`endif
