// =============================================================================
// specify_c2h_tb.v  Path delays of c2h_x1 from verilog/vorsa.v
// =============================================================================

`timescale 1ns/1ps

module specify_c2h_tb;
    reg  a = 0, b = 1, rn0 = 0, rn1 = 0;
    wire y;
    real start;

    c2h_x1 dut (.A(a), .B(b), .RN0(rn0), .RN1(rn1), .Y(y), .VDD(), .VSS());

    initial begin
        #10 rn0 = 1;
        #10 rn1 = 1;

        // A rises with B high, then falls with B low
        #10 a = 1; start = $realtime; @(posedge y) $display("a_rise = %0.4f", $realtime - start);
        #10 b = 0;
        #10 a = 0; start = $realtime; @(negedge y) $display("a_fall = %0.4f", $realtime - start);

        // B rises with A high, then falls with A low
        #10 a = 1;
        #10 b = 1; start = $realtime; @(posedge y) $display("b_rise = %0.4f", $realtime - start);
        #10 a = 0;
        #10 b = 0; start = $realtime; @(negedge y) $display("b_fall = %0.4f", $realtime - start);

        // RN0 clears with RN1 low, and its release with A = B = 1 sets
        #10 a = 1;
        #10 b = 1;
        #10 rn1 = 0;
        #10 rn0 = 0; start = $realtime; @(negedge y) $display("rn0_fall = %0.4f", $realtime - start);
        #10 rn1 = 1;
        #10 rn0 = 1; start = $realtime; @(posedge y) $display("rn0_rise = %0.4f", $realtime - start);

        // the same for RN1
        #10 rn0 = 0;
        #10 rn1 = 0; start = $realtime; @(negedge y) $display("rn1_fall = %0.4f", $realtime - start);
        #10 rn0 = 1;
        #10 rn1 = 1; start = $realtime; @(posedge y) $display("rn1_rise = %0.4f", $realtime - start);
        #10 $finish;
    end
endmodule
