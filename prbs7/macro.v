`default_nettype none
// x^7 + x^6 + 1 in seven flip-flops, its clock through a root buffer and four leaves, with
// three bias cells for the 36 mA of tails
module gsk_prbs7 (CK, CK_N, SEED, SEED_N, Y, Y_N);
    input CK;
    input CK_N;
    input SEED;
    input SEED_N;
    output Y;
    output Y_N;

    wire vbias;
    wire [7:1] q;
    wire [7:1] q_n;
    wire sum;
    wire sum_n;
    wire fed;
    wire fed_n;
    wire [4:0] clock;
    wire [4:0] clock_n;

    gsk_bias_1 bias0 (.VBIAS(vbias));
    gsk_bias_1 bias1 (.VBIAS(vbias));
    gsk_bias_1 bias2 (.VBIAS(vbias));

    // The root drives the four leaves, and each leaf a pair of neighbouring stages, the last
    // leaf stage 7 alone. No output drives more than four inputs.
    gsk_buf_2 clock0 (.A(CK), .A_N(CK_N), .Y(clock[0]), .Y_N(clock_n[0]), .VBIAS(vbias));
    gsk_buf_2 clock1 (.A(clock[0]), .A_N(clock_n[0]), .Y(clock[1]), .Y_N(clock_n[1]), .VBIAS(vbias));
    gsk_buf_2 clock2 (.A(clock[0]), .A_N(clock_n[0]), .Y(clock[2]), .Y_N(clock_n[2]), .VBIAS(vbias));
    gsk_buf_2 clock3 (.A(clock[0]), .A_N(clock_n[0]), .Y(clock[3]), .Y_N(clock_n[3]), .VBIAS(vbias));
    gsk_buf_2 clock4 (.A(clock[0]), .A_N(clock_n[0]), .Y(clock[4]), .Y_N(clock_n[4]), .VBIAS(vbias));

    // feedback from stages 6 and 7
    gsk_xor2_1 feedback0 (.A(q[6]), .A_N(q_n[6]), .B(q[7]), .B_N(q_n[7]), .Y(sum), .Y_N(sum_n),
        .VBIAS(vbias));

    // The library has no constant, so A1 takes SEED itself: it is high whenever the select
    // picks it, and the mux feeds ones while SEED is high with no cell to hold a level.
    gsk_mux2_1 seed0 (.A0(sum), .A0_N(sum_n), .A1(SEED), .A1_N(SEED_N), .S(SEED), .S_N(SEED_N),
        .Y(fed), .Y_N(fed_n), .VBIAS(vbias));

    // shift register
    gsk_dff_1 stage1 (.D(fed),  .D_N(fed_n),  .CK(clock[1]), .CK_N(clock_n[1]), .Q(q[1]), .Q_N(q_n[1]),
        .VBIAS(vbias));
    gsk_dff_1 stage2 (.D(q[1]), .D_N(q_n[1]), .CK(clock[1]), .CK_N(clock_n[1]), .Q(q[2]), .Q_N(q_n[2]),
        .VBIAS(vbias));
    gsk_dff_1 stage3 (.D(q[2]), .D_N(q_n[2]), .CK(clock[2]), .CK_N(clock_n[2]), .Q(q[3]), .Q_N(q_n[3]),
        .VBIAS(vbias));
    gsk_dff_1 stage4 (.D(q[3]), .D_N(q_n[3]), .CK(clock[2]), .CK_N(clock_n[2]), .Q(q[4]), .Q_N(q_n[4]),
        .VBIAS(vbias));
    gsk_dff_1 stage5 (.D(q[4]), .D_N(q_n[4]), .CK(clock[3]), .CK_N(clock_n[3]), .Q(q[5]), .Q_N(q_n[5]),
        .VBIAS(vbias));
    gsk_dff_1 stage6 (.D(q[5]), .D_N(q_n[5]), .CK(clock[3]), .CK_N(clock_n[3]), .Q(q[6]), .Q_N(q_n[6]),
        .VBIAS(vbias));
    gsk_dff_1 stage7 (.D(q[6]), .D_N(q_n[6]), .CK(clock[4]), .CK_N(clock_n[4]), .Q(q[7]), .Q_N(q_n[7]),
        .VBIAS(vbias));

    // output buffer
    gsk_buf_2 output0 (.A(q[7]), .A_N(q_n[7]), .Y(Y), .Y_N(Y_N), .VBIAS(vbias));
endmodule
`default_nettype wire
