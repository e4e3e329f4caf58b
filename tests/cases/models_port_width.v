`default_nettype none
// a bus of two bits on the level shifter's one-bit input A
module gsk_models_case (A, A_N, Y, Y_N);
    input [1:0] A;
    input A_N;
    output Y;
    output Y_N;

    gsk_ef_1 shift0 (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N));
endmodule
`default_nettype wire
