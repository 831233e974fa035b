// =============================================================================
// gates_tb.v  Truth tables of inv_x1 and nand2_x1
// =============================================================================

`timescale 1ns/1ps

module gates_tb;
    localparam X = 1'bx;

    reg     a, b;
    wire    inv_y, nand_y;
    supply1 vdd;
    supply0 vss;

    integer checks = 0;
    integer errors = 0;

    inv_x1   inverter  (.A(a), .Y(inv_y), .VDD(vdd), .VSS(vss));
    nand2_x1 nand_gate (.A(a), .B(b), .Y(nand_y), .VDD(vdd), .VSS(vss));
    tap      tie       (.VDD(vdd), .VSS(vss));

    task apply(input a_value, input b_value, input inv_expected, input nand_expected);
    begin
        a = a_value;
        b = b_value;
        #1;
        checks = checks + 1;
        if (inv_y !== inv_expected || nand_y !== nand_expected) begin
            errors = errors + 1;
            $display("FAIL a=%b b=%b inv_x1 y=%b expected %b, nand2_x1 y=%b expected %b",
                     a, b, inv_y, inv_expected, nand_y, nand_expected);
        end
    end
    endtask

    initial begin
        //    a  b  inv nand

        // every input vector
        apply(0, 0, 1, 1);
        apply(0, 1, 1, 1);
        apply(1, 0, 0, 1);
        apply(1, 1, 0, 0);

        // unknowns
        apply(X, 0, X, 1);
        apply(0, X, 1, 1);
        apply(X, 1, X, X);

        $display("%0d checks, %0d errors", checks, errors);
        $finish;
    end
endmodule
