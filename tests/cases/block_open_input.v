`default_nettype none
module gsk_block (IN, IN_N, OUT, OUT_N);
    input IN;
    input IN_N;
    output OUT;
    output OUT_N;

    gsk_bias_1 bias0 (.VBIAS());
    gsk_buf_1 stage0 (.A(IN), .A_N(IN_N), .Y(OUT), .Y_N(OUT_N), .VBIAS());
endmodule
`default_nettype wire
