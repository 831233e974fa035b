// =============================================================================
// specify_rbit_tb.v  Path delays of rbit_x1 from verilog/vorsa.v
// =============================================================================

`timescale 1ns/1ps

module specify_rbit_tb;
    reg  e = 0, r = 0, s = 0, rn0 = 0, rn1 = 0;
    wire q, qb, i;
    real start;

    rbit_x1 dut (.E(e), .R(r), .S(s), .RN0(rn0), .RN1(rn1), .Q(q), .QB(qb), .I(i), .VDD(), .VSS());

    initial begin
        #10 rn0 = 1;
        #10 rn1 = 1;

        // E writes a one from the spacer, and takes Q back to the spacer
        #10 s = 1;
        #10 e = 1; start = $realtime; @(posedge q) $display("e_rise_q = %0.4f", $realtime - start);
        #10 s = 0;
        #10 e = 0; start = $realtime; @(negedge q) $display("e_fall_q = %0.4f", $realtime - start);

        // R with E high writes a zero over a one, which takes Q low
        #10 e = 1;
        #10 s = 1;
        #10 s = 0;
        #10 r = 1; start = $realtime; @(negedge q) $display("r_rise_q = %0.4f", $realtime - start);

        // S falling with E low returns the bit to the spacer, and I falls
        #10 r = 0;
        #10 s = 1; start = $realtime; @(posedge q) $display("s_rise_q = %0.4f", $realtime - start);
        #10 e = 0;
        #10 s = 0; start = $realtime; @(negedge i) $display("s_fall_i = %0.4f", $realtime - start);
        #10 $finish;
    end
endmodule
