// =============================================================================
// garbled.v  An inverter model that is not Verilog
// =============================================================================

`timescale 1ns/1ps

module inv_x1 (A, Y, VDD, VSS
    input  A;
    output Y
    not (Y A);
endmodul
