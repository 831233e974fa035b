// =============================================================================
// central.v  Muller ring of the central row cells
// =============================================================================

module central (start, rn0, rn1, phase);
    input        start;
    input        rn0;
    input        rn1;
    output [5:0] phase;

    wire [11:0] state;
    wire [10:0] ack;
    wire        entry;

    // start gate
    nand2_x1 gate (.A(start), .B(state[11]), .Y(entry));

    // ring stages
    c2h_x1 stage_0  (.A(entry),     .B(ack[0]),   .RN0(rn0), .RN1(rn1), .Y(state[0]));
    c2_x1  stage_1  (.A(state[0]),  .B(ack[1]),   .RN(rn0),  .Y(state[1]));
    c2h_x1 stage_2  (.A(state[1]),  .B(ack[2]),   .RN0(rn0), .RN1(rn1), .Y(state[2]));
    c2_x1  stage_3  (.A(state[2]),  .B(ack[3]),   .RN(rn0),  .Y(state[3]));
    c2h_x1 stage_4  (.A(state[3]),  .B(ack[4]),   .RN0(rn0), .RN1(rn1), .Y(state[4]));
    c2_x1  stage_5  (.A(state[4]),  .B(ack[5]),   .RN(rn0),  .Y(state[5]));
    c2h_x1 stage_6  (.A(state[5]),  .B(ack[6]),   .RN0(rn0), .RN1(rn1), .Y(state[6]));
    c2_x1  stage_7  (.A(state[6]),  .B(ack[7]),   .RN(rn0),  .Y(state[7]));
    c2h_x1 stage_8  (.A(state[7]),  .B(ack[8]),   .RN0(rn0), .RN1(rn1), .Y(state[8]));
    c2_x1  stage_9  (.A(state[8]),  .B(ack[9]),   .RN(rn0),  .Y(state[9]));
    c2h_x1 stage_10 (.A(state[9]),  .B(ack[10]),  .RN0(rn0), .RN1(rn1), .Y(state[10]));
    c2_x1  stage_11 (.A(state[10]), .B(state[0]), .RN(rn0),  .Y(state[11]));

    // acknowledge inverters
    inv_x1 ack_0  (.A(state[1]),  .Y(ack[0]));
    inv_x1 ack_1  (.A(state[2]),  .Y(ack[1]));
    inv_x1 ack_2  (.A(state[3]),  .Y(ack[2]));
    inv_x1 ack_3  (.A(state[4]),  .Y(ack[3]));
    inv_x1 ack_4  (.A(state[5]),  .Y(ack[4]));
    inv_x1 ack_5  (.A(state[6]),  .Y(ack[5]));
    inv_x1 ack_6  (.A(state[7]),  .Y(ack[6]));
    inv_x1 ack_7  (.A(state[8]),  .Y(ack[7]));
    inv_x1 ack_8  (.A(state[9]),  .Y(ack[8]));
    inv_x1 ack_9  (.A(state[10]), .Y(ack[9]));
    inv_x1 ack_10 (.A(state[11]), .Y(ack[10]));

    // phase outputs
    inv_x1 drive_0 (.A(state[0]),  .Y(phase[0]));
    inv_x1 drive_1 (.A(state[2]),  .Y(phase[1]));
    inv_x1 drive_2 (.A(state[4]),  .Y(phase[2]));
    inv_x1 drive_3 (.A(state[6]),  .Y(phase[3]));
    inv_x1 drive_4 (.A(state[8]),  .Y(phase[4]));
    inv_x1 drive_5 (.A(state[10]), .Y(phase[5]));

    // solid ties
    tap tie_0 ();
    tap tie_1 ();
    tap tie_2 ();
    tap tie_3 ();
endmodule
