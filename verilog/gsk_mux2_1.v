// behavioural model of gsk_mux2_1, Y is A1 while S is high; delays come with its Liberty
module gsk_mux2_1 (A0, A0_N, A1, A1_N, S, S_N, Y, Y_N);
    input A0;
    input A0_N;
    input A1;
    input A1_N;
    input S;
    input S_N;
    output Y;
    output Y_N;

    assign Y = S ? A1 : A0;
    assign Y_N = ~Y;
endmodule
