module gsk_block (IN, IN_N, CK, CK_N, SEL, SEL_N, OUT, OUT_N, SERIAL, SERIAL_N);
    input IN;
    input IN_N;
    input CK;
    input CK_N;
    input SEL;
    input SEL_N;
    output OUT;
    output OUT_N;
    output SERIAL;
    output SERIAL_N;

    wire vbias;
    wire held;
    wire held_n;
    wire captured;
    wire captured_n;

    gsk_bias_1 bias0 (.VBIAS(vbias));
    gsk_dlat_1 latch0 (.D(IN), .D_N(IN_N), .CK(CK), .CK_N(CK_N), .Q(held), .Q_N(held_n), .VBIAS(vbias));
    gsk_dff_1 flop0 (.D(held), .D_N(held_n), .CK(CK), .CK_N(CK_N), .Q(captured), .Q_N(captured_n),
        .VBIAS(vbias));
    gsk_mux2_1 mux0 (.A0(captured), .A0_N(captured_n), .A1(IN), .A1_N(IN_N), .S(SEL), .S_N(SEL_N),
        .Y(OUT), .Y_N(OUT_N), .VBIAS(vbias));
    gsk_rmux2_1 serial0 (.A0(held), .A0_N(held_n), .A1(captured), .A1_N(captured_n), .CK(CK), .CK_N(CK_N),
        .Y(SERIAL), .Y_N(SERIAL_N), .VBIAS(vbias));
endmodule
