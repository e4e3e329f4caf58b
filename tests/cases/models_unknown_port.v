`default_nettype none
// gsk_ef_1 has no tail, so its model has no VBIAS to connect
module gsk_models_case (A, A_N, Y, Y_N, VBIAS);
    input A;
    input A_N;
    output Y;
    output Y_N;
    input VBIAS;

    gsk_ef_1 shift0 (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N), .VBIAS(VBIAS));
endmodule
`default_nettype wire
