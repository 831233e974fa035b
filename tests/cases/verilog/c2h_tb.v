// =============================================================================
// c2h_tb.v  Split reset, state table and unknowns of c2h_x1
// =============================================================================

`timescale 1ns/1ps

module c2h_tb;
    localparam X = 1'bx;

    reg     rn0, rn1, a, b;
    wire    y, idle_y, open;
    supply1 vdd;
    supply0 vss;

    integer checks = 0;
    integer errors = 0;

    c2h_x1 dut  (.A(a), .B(b), .RN0(rn0), .RN1(rn1), .Y(y), .VDD(vdd), .VSS(vss));
    c2h_x1 idle (.A(open), .B(open), .RN0(open), .RN1(open), .Y(idle_y), .VDD(vdd), .VSS(vss));

    // one input changes a step, as the primitive takes simultaneous changes in turn
    task apply(input rn0_value, input rn1_value, input a_value, input b_value, input expected);
    begin
        rn0 = rn0_value;
        rn1 = rn1_value;
        a   = a_value;
        b   = b_value;
        #1;
        checks = checks + 1;
        if (y !== expected) begin
            errors = errors + 1;
            $display("FAIL rn0=%b rn1=%b a=%b b=%b y=%b expected %b", rn0, rn1, a, b, y, expected);
        end
    end
    endtask

    initial begin
        // power-up value
        #1;
        checks = checks + 1;
        if (idle_y !== X) begin
            errors = errors + 1;
            $display("FAIL power-up y=%b expected x", idle_y);
        end

        //    rn0 rn1 a  b  y

        // unknown value holds until set or cleared
        apply(1, 1, 0, 1, X);

        // state table with both pins high
        apply(1, 1, 0, 0, 0);
        apply(1, 1, 1, 0, 0);
        apply(1, 1, 1, 1, 1);
        apply(1, 1, 0, 1, 1);
        apply(1, 1, 0, 0, 0);

        // both pins low reset from a stored one, released while A != B
        apply(1, 1, 0, 1, 0);
        apply(1, 1, 1, 1, 1);
        apply(0, 1, 1, 1, 1);
        apply(0, 0, 1, 1, 0);
        apply(0, 0, 1, 0, 0);
        apply(1, 0, 1, 0, 0);
        apply(1, 1, 1, 0, 0);

        // RN0 alone holds a one, and RN1 alone
        apply(1, 1, 1, 1, 1);
        apply(0, 1, 1, 1, 1);
        apply(0, 1, 0, 1, 1);
        apply(0, 1, 1, 1, 1);
        apply(1, 1, 1, 1, 1);
        apply(1, 0, 1, 1, 1);
        apply(1, 0, 1, 0, 1);
        apply(1, 0, 1, 1, 1);

        // one pin low blocks a set
        apply(1, 0, 0, 1, 1);
        apply(1, 0, 0, 0, 0);
        apply(1, 0, 0, 1, 0);
        apply(1, 0, 1, 1, 0);
        apply(1, 1, 1, 1, 1);

        // one pin low still clears on A = B = 0
        apply(0, 1, 1, 1, 1);
        apply(0, 1, 0, 1, 1);
        apply(0, 1, 0, 0, 0);
        apply(0, 1, 1, 0, 0);
        apply(0, 1, 1, 1, 0);
        apply(1, 1, 1, 1, 1);

        // unknown reset pins
        apply(X, 1, 1, 1, 1);
        apply(X, 0, 1, 1, X);
        apply(0, 0, 1, 1, 0);
        apply(X, 0, 1, 1, 0);
        apply(X, 1, 1, 1, X);
        apply(1, 1, 1, 1, 1);
        apply(1, X, 1, 1, 1);
        apply(1, X, 0, 1, 1);
        apply(1, X, 0, 0, 0);
        apply(1, X, 1, 0, 0);
        apply(1, X, 1, 1, X);

        // unknown data with one pin low
        apply(1, 1, 1, 1, 1);
        apply(0, 1, 1, 1, 1);
        apply(0, 1, X, 1, 1);
        apply(0, 1, X, X, X);
        apply(0, 1, 0, X, X);
        apply(0, 1, 0, 0, 0);
        apply(0, 1, X, 0, 0);
        apply(0, 1, X, 1, 0);

        $display("%0d checks, %0d errors", checks, errors);
        $finish;
    end
endmodule
