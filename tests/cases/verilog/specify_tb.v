// =============================================================================
// specify_tb.v  Path delays of c2_x1 from verilog/vorsa.v
// =============================================================================

`timescale 1ns/1ps

module specify_tb;
    reg  a = 0, b = 1, rn = 0;
    wire y;
    real start;

    c2_x1 dut (.A(a), .B(b), .RN(rn), .Y(y), .VDD(), .VSS());

    initial begin
        #10 rn = 1;

        // A rises with B high, then falls with B low
        #10 a = 1; start = $realtime; @(posedge y) $display("a_rise = %0.4f", $realtime - start);
        #10 b = 0;
        #10 a = 0; start = $realtime; @(negedge y) $display("a_fall = %0.4f", $realtime - start);

        // B rises with A high, then falls with A low
        #10 a = 1;
        #10 b = 1; start = $realtime; @(posedge y) $display("b_rise = %0.4f", $realtime - start);
        #10 a = 0;
        #10 b = 0; start = $realtime; @(negedge y) $display("b_fall = %0.4f", $realtime - start);

        // reset from Y = 1, and its release with A = B = 1
        #10 a = 1;
        #10 b = 1;
        #10 rn = 0; start = $realtime; @(negedge y) $display("rn_fall = %0.4f", $realtime - start);
        #10 rn = 1; start = $realtime; @(posedge y) $display("rn_rise = %0.4f", $realtime - start);
        #10 $finish;
    end
endmodule
