// behavioural model of gsk_xor2_1; delays come with its Liberty
module gsk_xor2_1 (A, A_N, B, B_N, Y, Y_N);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;

    assign Y = A ^ B;
    assign Y_N = ~Y;
endmodule
