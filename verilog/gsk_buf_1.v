// behavioural model of gsk_buf_1; delays come with its Liberty
module gsk_buf_1 (A, A_N, Y, Y_N);
    input A;
    input A_N;
    output Y;
    output Y_N;

    assign Y = A;
    assign Y_N = ~A;
endmodule
