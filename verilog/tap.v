// =============================================================================
// tap.v  Substrate and well tie
// =============================================================================

`timescale 1ns/1ps
`celldefine

module tap (VDD, VSS);
    inout VDD;
    inout VSS;
endmodule

`endcelldefine
