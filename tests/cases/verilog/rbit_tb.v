// =============================================================================
// rbit_tb.v  Writes, spacer, split reset and the R3 sequence of rbit_x1
// =============================================================================

`timescale 1ns/1ps

module rbit_tb;
    localparam X = 1'bx;

    reg     rn0, rn1, e, r, s;
    wire    q, qb, i, idle_q, idle_qb, idle_i, open;
    supply1 vdd;
    supply0 vss;

    integer checks = 0;
    integer errors = 0;

    rbit_x1 dut  (.E(e), .R(r), .S(s), .RN0(rn0), .RN1(rn1), .Q(q), .QB(qb), .I(i), .VDD(vdd), .VSS(vss));
    rbit_x1 idle (.E(open), .R(open), .S(open), .RN0(open), .RN1(open), .Q(idle_q), .QB(idle_qb), .I(idle_i),
                  .VDD(vdd), .VSS(vss));

    // one input changes a step, as the primitives take simultaneous changes in turn
    task apply(input rn0_value, input rn1_value, input e_value, input r_value, input s_value,
               input q_expected, input qb_expected, input i_expected);
    begin
        rn0 = rn0_value;
        rn1 = rn1_value;
        e   = e_value;
        r   = r_value;
        s   = s_value;
        #1;
        checks = checks + 1;
        if ({q, qb, i} !== {q_expected, qb_expected, i_expected}) begin
            errors = errors + 1;
            $display("FAIL rn0=%b rn1=%b e=%b r=%b s=%b q=%b qb=%b i=%b expected %b %b %b", rn0, rn1, e, r, s,
                     q, qb, i, q_expected, qb_expected, i_expected);
        end
    end
    endtask

    initial begin
        // power-up value
        #1;
        checks = checks + 1;
        if ({idle_q, idle_qb, idle_i} !== {X, X, X}) begin
            errors = errors + 1;
            $display("FAIL power-up q=%b qb=%b i=%b expected x", idle_q, idle_qb, idle_i);
        end

        //    rn0 rn1 e  r  s  q  qb i

        // unknown code holds until written or cleared
        apply(1, 1, 0, 1, 0, X, X, X);

        // reset to spacer with both pins low
        apply(0, 1, 0, 1, 0, X, X, X);
        apply(0, 0, 0, 1, 0, 0, 0, 0);
        apply(0, 0, 0, 0, 0, 0, 0, 0);
        apply(1, 0, 0, 0, 0, 0, 0, 0);
        apply(1, 1, 0, 0, 0, 0, 0, 0);

        // review case R3: a zero, the spacer with E high, then a one
        apply(1, 1, 1, 0, 0, 0, 0, 0);
        apply(1, 1, 1, 1, 0, 0, 1, 1);
        apply(1, 1, 1, 0, 0, 0, 1, 1);
        apply(1, 1, 1, 0, 1, 1, 0, 1);
        $display("R3 Q=%b QB=%b I=%b", q, qb, i);

        // with E low the input holds until it returns to spacer
        apply(1, 1, 0, 0, 1, 1, 0, 1);
        apply(1, 1, 0, 0, 0, 0, 0, 0);
        apply(1, 1, 0, 1, 0, 0, 0, 0);
        apply(1, 1, 1, 1, 0, 0, 1, 1);
        apply(1, 1, 0, 1, 0, 0, 1, 1);
        apply(1, 1, 0, 0, 0, 0, 0, 0);

        // one pin low alone blocks every write and holds
        apply(1, 1, 1, 0, 0, 0, 0, 0);
        apply(1, 1, 1, 0, 1, 1, 0, 1);
        apply(1, 1, 1, 0, 0, 1, 0, 1);
        apply(0, 1, 1, 0, 0, 1, 0, 1);
        apply(0, 1, 1, 1, 0, 1, 0, 1);
        apply(0, 1, 0, 1, 0, 1, 0, 1);
        apply(1, 1, 0, 1, 0, 1, 0, 1);
        apply(1, 1, 1, 1, 0, 0, 1, 1);
        apply(1, 0, 1, 1, 0, 0, 1, 1);
        apply(1, 0, 1, 0, 0, 0, 1, 1);
        apply(1, 0, 1, 0, 1, 0, 1, 1);

        // except that the return to spacer clears
        apply(1, 0, 0, 0, 1, 0, 1, 1);
        apply(1, 0, 0, 0, 0, 0, 0, 0);
        apply(1, 0, 1, 0, 0, 0, 0, 0);
        apply(1, 0, 1, 0, 1, 0, 0, 0);
        apply(1, 1, 1, 0, 1, 1, 0, 1);

        // both pins low from a one, released at spacer
        apply(0, 1, 1, 0, 1, 1, 0, 1);
        apply(0, 0, 1, 0, 1, 0, 0, 0);
        apply(0, 0, 0, 0, 1, 0, 0, 0);
        apply(0, 0, 0, 0, 0, 0, 0, 0);
        apply(0, 1, 0, 0, 0, 0, 0, 0);
        apply(1, 1, 0, 0, 0, 0, 0, 0);

        // R = S = 1 is not legal and gives x until the next write or clear
        apply(1, 1, 1, 0, 0, 0, 0, 0);
        apply(1, 1, 1, 0, 1, 1, 0, 1);
        apply(1, 1, 1, 1, 1, X, X, X);
        apply(1, 1, 1, 1, 0, 0, 1, 1);

        // unknown enable on a stored zero with S high
        apply(1, 1, 1, 0, 0, 0, 1, 1);
        apply(1, 1, 0, 0, 0, 0, 0, 0);
        apply(1, 1, 0, 0, 1, 0, 0, 0);
        apply(1, 1, X, 0, 1, X, 0, X);
        apply(1, 1, 0, 0, 1, X, 0, X);
        apply(1, 1, 0, 0, 0, 0, 0, 0);

        $display("%0d checks, %0d errors", checks, errors);
        $finish;
    end
endmodule
