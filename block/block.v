`default_nettype none
// a chain of buffers in both drives, a latch, a flip-flop, a mux, an XOR, a retimed mux, a
// demux, a level shifter, a line driver and a terminated receiver, their clock through three
// buffers, with five bias cells for the 55 mA of tails
module gsk_block (IN, IN_N, CK, CK_N, SEL, SEL_N, RX, RX_N, OUT, OUT_N, SERIAL, SERIAL_N, PAR0, PAR0_N,
    PAR1, PAR1_N, SHIFTED, SHIFTED_N, LINE, LINE_N, RECEIVED, RECEIVED_N);
    input IN;
    input IN_N;
    input CK;
    input CK_N;
    input SEL;
    input SEL_N;
    input RX;
    input RX_N;
    output OUT;
    output OUT_N;
    output SERIAL;
    output SERIAL_N;
    output PAR0;
    output PAR0_N;
    output PAR1;
    output PAR1_N;
    output SHIFTED;
    output SHIFTED_N;
    output LINE;
    output LINE_N;
    output RECEIVED;
    output RECEIVED_N;

    wire vbias;
    wire [5:0] p;
    wire [5:0] n;
    wire held;
    wire held_n;
    wire captured;
    wire captured_n;
    wire chosen;
    wire chosen_n;
    wire clock;
    wire clock_n;
    wire split_clock;
    wire split_clock_n;
    wire store_clock;
    wire store_clock_n;
    wire tapped;
    wire tapped_n;
    wire predriven;
    wire predriven_n;

    gsk_bias_1 bias0 (.VBIAS(vbias));
    gsk_bias_1 bias1 (.VBIAS(vbias));
    gsk_bias_1 bias2 (.VBIAS(vbias));
    gsk_bias_1 bias3 (.VBIAS(vbias));
    gsk_bias_1 bias4 (.VBIAS(vbias));

    gsk_buf_1 stage0 (.A(IN),   .A_N(IN_N), .Y(p[0]),  .Y_N(n[0]),  .VBIAS(vbias));
    gsk_buf_2 stage1 (.A(p[0]), .A_N(n[0]), .Y(p[1]),  .Y_N(n[1]),  .VBIAS(vbias));
    gsk_buf_1 stage2 (.A(p[1]), .A_N(n[1]), .Y(p[2]),  .Y_N(n[2]),  .VBIAS(vbias));
    gsk_buf_2 stage3 (.A(p[2]), .A_N(n[2]), .Y(p[3]),  .Y_N(n[3]),  .VBIAS(vbias));
    gsk_buf_1 stage4 (.A(p[3]), .A_N(n[3]), .Y(p[4]),  .Y_N(n[4]),  .VBIAS(vbias));
    gsk_buf_2 stage5 (.A(p[4]), .A_N(n[4]), .Y(p[5]),  .Y_N(n[5]),  .VBIAS(vbias));

    // The retimed mux's clock trunks take a buffer of their own, so that the port's driver sees
    // one input instead of them. The latch and the flip-flop share another, so that clock0
    // reaches the retimed mux early enough for its half-period path to the demux.
    gsk_buf_2 clock0 (.A(CK), .A_N(CK_N), .Y(clock), .Y_N(clock_n), .VBIAS(vbias));
    gsk_buf_2 clock2 (.A(CK), .A_N(CK_N), .Y(store_clock), .Y_N(store_clock_n), .VBIAS(vbias));

    gsk_dlat_1 latch0 (.D(p[5]), .D_N(n[5]), .CK(store_clock), .CK_N(store_clock_n), .Q(held), .Q_N(held_n),
        .VBIAS(vbias));
    gsk_dff_1 flop0 (.D(held), .D_N(held_n), .CK(store_clock), .CK_N(store_clock_n), .Q(captured),
        .Q_N(captured_n), .VBIAS(vbias));
    gsk_mux2_1 mux0 (.A0(captured), .A0_N(captured_n), .A1(p[2]), .A1_N(n[2]), .S(SEL), .S_N(SEL_N),
        .Y(chosen), .Y_N(chosen_n), .VBIAS(vbias));
    gsk_xor2_1 xor0 (.A(chosen), .A_N(chosen_n), .B(IN), .B_N(IN_N), .Y(OUT), .Y_N(OUT_N),
        .VBIAS(vbias));

    // the latch's bit as A0 and the flip-flop's, one clock older, as A1
    gsk_rmux2_1 serial0 (.A0(held), .A0_N(held_n), .A1(captured), .A1_N(captured_n), .CK(clock), .CK_N(clock_n),
        .Y(SERIAL), .Y_N(SERIAL_N), .VBIAS(vbias));

    // The demux splits the retimed mux's stream back into two bits a period. It reads the
    // stream through a buffer, so that the retimed mux drives the port and one buffer input
    // instead of the demux's bridges, and its clock has a buffer of its own, so that clock0
    // keeps the load of the three sinks above.
    gsk_buf_1 tap0 (.A(SERIAL), .A_N(SERIAL_N), .Y(tapped), .Y_N(tapped_n), .VBIAS(vbias));
    gsk_buf_2 clock1 (.A(CK), .A_N(CK_N), .Y(split_clock), .Y_N(split_clock_n), .VBIAS(vbias));
    gsk_demux2_1 split0 (.D(tapped), .D_N(tapped_n), .CK(split_clock), .CK_N(split_clock_n),
        .Y0(PAR0), .Y0_N(PAR0_N), .Y1(PAR1), .Y1_N(PAR1_N), .VBIAS(vbias));

    // the mux's output at level 2 on a port, the level shifter's one stated load besides a
    // level-2 input
    gsk_ef_1 shift0 (.A(chosen), .A_N(chosen_n), .Y(SHIFTED), .Y_N(SHIFTED_N));

    // The XOR's output goes onto a 50 ohm line through a buffer, since the driver's pair
    // takes 88 fF. The line leaves from OUT and not from SERIAL, because a buffer on SERIAL
    // slows the retimed mux's half-period path to the demux past its setup at ss.
    gsk_buf_2 predrive0 (.A(OUT), .A_N(OUT_N), .Y(predriven), .Y_N(predriven_n), .VBIAS(vbias));
    gsk_drv_1 line0 (.A(predriven), .A_N(predriven_n), .Y(LINE), .Y_N(LINE_N), .VBIAS(vbias));

    // A line from outside the block ends in the termination at its receiver. The termination's
    // VBIAS is a rail that abutment joins, so block/fill_vbias.tcl gives it its net.
    gsk_term_1 term0 (.A(RX), .A_N(RX_N));
    gsk_buf_1 receive0 (.A(RX), .A_N(RX_N), .Y(RECEIVED), .Y_N(RECEIVED_N), .VBIAS(vbias));
endmodule
`default_nettype wire
