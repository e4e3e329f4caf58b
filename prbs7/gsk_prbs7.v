`default_nettype none
`timescale 1ps/1fs
// x^7 + x^6 + 1 from the leaf cells' models. The leaves start in state 0, so the model powers
// up in 0000000, which maps to itself until SEED fills the register with ones.
module gsk_prbs7 (CK, CK_N, SEED, SEED_N, Y, Y_N);
    input CK;
    input CK_N;
    input SEED;
    input SEED_N;
    output Y;
    output Y_N;

    wire [7:1] q;
    wire [7:1] q_n;
    wire sum;
    wire sum_n;
    wire fed;
    wire fed_n;

    // feedback from stages 6 and 7
    gsk_xor2_1 feedback0 (.A(q[6]), .A_N(q_n[6]), .B(q[7]), .B_N(q_n[7]), .Y(sum), .Y_N(sum_n));

    // ones while SEED is high, tied high on A1 and low on A1_N
    gsk_mux2_1 seed0 (.A0(sum), .A0_N(sum_n), .A1(1'b1), .A1_N(1'b0), .S(SEED), .S_N(SEED_N),
        .Y(fed), .Y_N(fed_n));

    // shift register
    gsk_dff_1 stage1 (.D(fed),  .D_N(fed_n),  .CK(CK), .CK_N(CK_N), .Q(q[1]), .Q_N(q_n[1]));
    gsk_dff_1 stage2 (.D(q[1]), .D_N(q_n[1]), .CK(CK), .CK_N(CK_N), .Q(q[2]), .Q_N(q_n[2]));
    gsk_dff_1 stage3 (.D(q[2]), .D_N(q_n[2]), .CK(CK), .CK_N(CK_N), .Q(q[3]), .Q_N(q_n[3]));
    gsk_dff_1 stage4 (.D(q[3]), .D_N(q_n[3]), .CK(CK), .CK_N(CK_N), .Q(q[4]), .Q_N(q_n[4]));
    gsk_dff_1 stage5 (.D(q[4]), .D_N(q_n[4]), .CK(CK), .CK_N(CK_N), .Q(q[5]), .Q_N(q_n[5]));
    gsk_dff_1 stage6 (.D(q[5]), .D_N(q_n[5]), .CK(CK), .CK_N(CK_N), .Q(q[6]), .Q_N(q_n[6]));
    gsk_dff_1 stage7 (.D(q[6]), .D_N(q_n[6]), .CK(CK), .CK_N(CK_N), .Q(q[7]), .Q_N(q_n[7]));

    // output buffer
    gsk_buf_2 output0 (.A(q[7]), .A_N(q_n[7]), .Y(Y), .Y_N(Y_N));
endmodule
`default_nettype wire
