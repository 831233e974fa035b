// =============================================================================
// vorsa_udp.v  Primitives of the storage cells
// =============================================================================

`ifndef VORSA_UDP_V
`define VORSA_UDP_V

`timescale 1ns/1ps

// An unknown input gives a known next value only where every level it could
// take gives that value, and an unknown stored value likewise.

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

// C-element with a reset pin for each half: both pins low or A = B = 0
// clear, and a set needs both pins high.
primitive vorsa_c2h (y, rn0, rn1, a, b);
    output y;
    input  rn0, rn1, a, b;
    reg    y;

    initial y = 1'bx;

    table
    //  rn0 rn1 a  b  : y : y+

        // clear and set
        0   0   ?  ?  : ? : 0 ;
        ?   ?   0  0  : ? : 0 ;
        1   1   1  1  : ? : 1 ;

        // a stored 0 stays while a pin or an input is low
        0   ?   ?  ?  : 0 : 0 ;
        ?   0   ?  ?  : 0 : 0 ;
        ?   ?   0  ?  : 0 : 0 ;
        ?   ?   ?  0  : 0 : 0 ;

        // a stored 1 stays while a pin and an input are high
        1   ?   1  ?  : 1 : 1 ;
        1   ?   ?  1  : 1 : 1 ;
        ?   1   1  ?  : 1 : 1 ;
        ?   1   ?  1  : 1 : 1 ;
    endtable
endprimitive

// One rail of the register bit: S with E writes a one and R with E a zero,
// both pins high. E = R = S = 0 or both pins low clear. R = S = 1 is not a
// legal input and gives x. The other rail is the same primitive with R and S
// swapped.
primitive vorsa_rbit (q, rn0, rn1, e, r, s);
    output q;
    input  rn0, rn1, e, r, s;
    reg    q;

    initial q = 1'bx;

    table
    //  rn0 rn1 e  r  s  : q : q+

        // write
        1   1   1  0  1  : ? : 1 ;
        1   1   1  1  0  : ? : 0 ;

        // return to spacer, and reset
        ?   ?   0  0  0  : ? : 0 ;
        0   0   ?  0  ?  : ? : 0 ;
        0   0   ?  ?  0  : ? : 0 ;

        // a stored 0 stays while no write of a one can happen
        ?   ?   ?  ?  0  : 0 : 0 ;
        ?   ?   0  0  ?  : 0 : 0 ;
        0   ?   ?  0  ?  : 0 : 0 ;
        ?   0   ?  0  ?  : 0 : 0 ;

        // a stored 1 stays while no write of a zero, spacer or reset can happen
        1   ?   1  0  ?  : 1 : 1 ;
        ?   1   1  0  ?  : 1 : 1 ;
        1   ?   ?  0  1  : 1 : 1 ;
        ?   1   ?  0  1  : 1 : 1 ;
        0   1   ?  1  0  : 1 : 1 ;
        1   0   ?  1  0  : 1 : 1 ;
        1   ?   0  1  0  : 1 : 1 ;
        x   1   0  1  0  : 1 : 1 ;
        0   1   1  x  0  : 1 : 1 ;
        1   0   1  x  0  : 1 : 1 ;
    endtable
endprimitive

`endif
