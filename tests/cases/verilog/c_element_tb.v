// =============================================================================
// c_element_tb.v  State table, reset and unknowns of a C-element
// =============================================================================

`timescale 1ns/1ps

`ifndef CELL
`define CELL c2_x1
`endif

module c_element_tb;
    localparam X = 1'bx;
    localparam Z = 1'bz;

    reg     rn, a, b;
    wire    y, idle_y, open;
    supply1 vdd;
    supply0 vss;

    integer checks = 0;
    integer errors = 0;

    `CELL dut  (.A(a), .B(b), .RN(rn), .Y(y), .VDD(vdd), .VSS(vss));

    // The idle cell gets no input event, so its output shows the power-up
    // value itself. Every driven cell has that value overwritten at time 0.
    `CELL idle (.A(open), .B(open), .RN(open), .Y(idle_y), .VDD(vdd), .VSS(vss));

    task apply(input rn_value, input a_value, input b_value, input expected);
    begin
        a  = a_value;
        b  = b_value;
        rn = rn_value;
        #1;
        checks = checks + 1;
        if (y !== expected) begin
            errors = errors + 1;
            $display("FAIL rn=%b a=%b b=%b y=%b expected %b", rn, a, b, y, expected);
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

        // After the first step, every step changes one input, because the model
        // takes simultaneous changes one after the other and would pass through
        // a false vector.

        //    rn a  b  y

        // unknown value holds until set or cleared
        apply(1, 0, 1, X);

        // state table from a stored zero
        apply(1, 0, 0, 0);
        apply(1, 1, 0, 0);
        apply(1, 0, 0, 0);
        apply(1, 0, 1, 0);
        apply(1, 1, 1, 1);

        // state table from a stored one
        apply(1, 1, 0, 1);
        apply(1, 1, 1, 1);
        apply(1, 0, 1, 1);
        apply(1, 0, 0, 0);

        // reset from a stored one, released while A != B
        apply(1, 0, 1, 0);
        apply(1, 1, 1, 1);
        apply(0, 1, 1, 0);
        apply(0, 1, 0, 0);
        apply(1, 1, 0, 0);
        apply(1, 1, 1, 1);
        apply(0, 1, 1, 0);
        apply(0, 0, 1, 0);
        apply(1, 0, 1, 0);

        // reset with unknown data
        apply(0, 0, 1, 0);
        apply(0, X, 1, 0);
        apply(0, X, X, 0);
        apply(0, Z, X, 0);
        apply(1, Z, X, X);
        apply(0, Z, X, 0);
        apply(0, 0, X, 0);
        apply(0, 0, 0, 0);
        apply(1, 0, 0, 0);

        // unknown data on a stored one
        apply(1, 1, 0, 0);
        apply(1, 1, 1, 1);
        apply(1, X, 1, 1);
        apply(1, 1, 1, 1);
        apply(1, 1, X, 1);
        apply(1, 1, 0, 1);
        apply(1, X, 0, X);
        apply(1, 0, 0, 0);
        apply(1, 1, 0, 0);
        apply(1, 1, 1, 1);
        apply(1, X, 1, 1);
        apply(1, X, X, X);
        apply(1, 0, X, X);
        apply(1, 0, 0, 0);

        // unknown data on a stored zero
        apply(1, X, 0, 0);
        apply(1, 0, 0, 0);
        apply(1, 0, X, 0);
        apply(1, 0, Z, 0);
        apply(1, 0, 1, 0);
        apply(1, X, 1, X);
        apply(1, 0, 1, X);
        apply(1, 0, 0, 0);

        // unknown reset
        apply(X, 0, 0, 0);
        apply(X, 1, 0, 0);
        apply(X, 0, 0, 0);
        apply(X, 0, 1, 0);
        apply(X, 1, 1, X);
        apply(X, 0, 1, X);
        apply(X, 0, 0, 0);
        apply(1, 0, 0, 0);
        apply(1, 1, 0, 0);
        apply(1, 1, 1, 1);
        apply(X, 1, 1, X);
        apply(1, 1, 1, 1);
        apply(1, 0, 1, 1);
        apply(X, 0, 1, X);
        apply(X, 0, 0, 0);

        $display("%0d checks, %0d errors", checks, errors);
        $finish;
    end
endmodule
