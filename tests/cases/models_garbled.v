`default_nettype none
// the instance's port list and the module end are cut off
module gsk_models_case (A, A_N, Y, Y_N);
    input A;
    input A_N;
    output Y;
    output Y_N;

    gsk_ef_1 shift0 (.A(A), .A_N(A_N), .Y(Y),
