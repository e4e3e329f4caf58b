`default_nettype none
// the macro with a leaf for each stage, four on one root and three on another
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
    wire [1:0] root;
    wire [1:0] root_n;
    wire [7:1] leaf;
    wire [7:1] leaf_n;

    gsk_bias_1 bias0 (.VBIAS(vbias));
    gsk_bias_1 bias1 (.VBIAS(vbias));
    gsk_bias_1 bias2 (.VBIAS(vbias));

    gsk_buf_2 root0 (.A(CK), .A_N(CK_N), .Y(root[0]), .Y_N(root_n[0]), .VBIAS(vbias));
    gsk_buf_2 root1 (.A(CK), .A_N(CK_N), .Y(root[1]), .Y_N(root_n[1]), .VBIAS(vbias));
    gsk_buf_2 clock1 (.A(root[0]), .A_N(root_n[0]), .Y(leaf[1]), .Y_N(leaf_n[1]), .VBIAS(vbias));
    gsk_buf_2 clock2 (.A(root[0]), .A_N(root_n[0]), .Y(leaf[2]), .Y_N(leaf_n[2]), .VBIAS(vbias));
    gsk_buf_2 clock3 (.A(root[0]), .A_N(root_n[0]), .Y(leaf[3]), .Y_N(leaf_n[3]), .VBIAS(vbias));
    gsk_buf_2 clock4 (.A(root[0]), .A_N(root_n[0]), .Y(leaf[4]), .Y_N(leaf_n[4]), .VBIAS(vbias));
    gsk_buf_2 clock5 (.A(root[1]), .A_N(root_n[1]), .Y(leaf[5]), .Y_N(leaf_n[5]), .VBIAS(vbias));
    gsk_buf_2 clock6 (.A(root[1]), .A_N(root_n[1]), .Y(leaf[6]), .Y_N(leaf_n[6]), .VBIAS(vbias));
    gsk_buf_2 clock7 (.A(root[1]), .A_N(root_n[1]), .Y(leaf[7]), .Y_N(leaf_n[7]), .VBIAS(vbias));

    gsk_xor2_1 feedback0 (.A(q[6]), .A_N(q_n[6]), .B(q[7]), .B_N(q_n[7]), .Y(sum), .Y_N(sum_n), .VBIAS(vbias));
    gsk_mux2_1 seed0 (.A0(sum), .A0_N(sum_n), .A1(SEED), .A1_N(SEED_N), .S(SEED), .S_N(SEED_N), .Y(fed), .Y_N(fed_n),
        .VBIAS(vbias));
    gsk_dff_1 stage1 (.D(fed), .D_N(fed_n), .CK(leaf[1]), .CK_N(leaf_n[1]), .Q(q[1]), .Q_N(q_n[1]),
        .VBIAS(vbias));
    gsk_dff_1 stage2 (.D(q[1]), .D_N(q_n[1]), .CK(leaf[2]), .CK_N(leaf_n[2]), .Q(q[2]), .Q_N(q_n[2]),
        .VBIAS(vbias));
    gsk_dff_1 stage3 (.D(q[2]), .D_N(q_n[2]), .CK(leaf[3]), .CK_N(leaf_n[3]), .Q(q[3]), .Q_N(q_n[3]),
        .VBIAS(vbias));
    gsk_dff_1 stage4 (.D(q[3]), .D_N(q_n[3]), .CK(leaf[4]), .CK_N(leaf_n[4]), .Q(q[4]), .Q_N(q_n[4]),
        .VBIAS(vbias));
    gsk_dff_1 stage5 (.D(q[4]), .D_N(q_n[4]), .CK(leaf[5]), .CK_N(leaf_n[5]), .Q(q[5]), .Q_N(q_n[5]),
        .VBIAS(vbias));
    gsk_dff_1 stage6 (.D(q[5]), .D_N(q_n[5]), .CK(leaf[6]), .CK_N(leaf_n[6]), .Q(q[6]), .Q_N(q_n[6]),
        .VBIAS(vbias));
    gsk_dff_1 stage7 (.D(q[6]), .D_N(q_n[6]), .CK(leaf[7]), .CK_N(leaf_n[7]), .Q(q[7]), .Q_N(q_n[7]),
        .VBIAS(vbias));
    gsk_buf_2 output0 (.A(q[7]), .A_N(q_n[7]), .Y(Y), .Y_N(Y_N), .VBIAS(vbias));
endmodule
`default_nettype wire
